Finstep gates bench: the synthesised finstep_logic netlist alone, through reset and all 256 codes

.include ../build/netlist/finstep_logic.spice

* --- integration
* We state the method here so that options meant for other benches do not apply. At reltol 1e-2
* the transient stopped at 155 ns at ss_hot, and Gear at 1e-2 read the supply power 30 % low.
.option method=trap reltol=1e-3

* --- supply
VDDD dvdd 0 {vddd}

* --- the logic
XDUT dvdd 0 clk rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 finstep_logic

* --- loads: one latch driver's input and its wire, estimated
CT14 t14 0 10f
CT13 t13 0 10f
CT12 t12 0 10f
CT11 t11 0 10f
CT10 t10 0 10f
CT9  t9  0 10f
CT8  t8  0 10f
CT7  t7  0 10f
CT6  t6  0 10f
CT5  t5  0 10f
CT4  t4  0 10f
CT3  t3  0 10f
CT2  t2  0 10f
CT1  t1  0 10f
CT0  t0  0 10f
CB3  b3  0 10f
CB2  b2  0 10f
CB1  b1  0 10f
CB0  b0  0 10f

* --- inputs through 50 ohm, 100 ps edges
* Every PWL corner is written out, because a repeating PWL (or PULSE) lost breakpoints in this
* ngspice and stepped over whole clock edges.
* CLK rises at jT = 10, 20, ... ns. RST_N is released at 25 ns and asserted again at 2612 ns.
* D7..D0 carry j mod 256 from jT - T/2, captured at jT.
VCLK clk_s 0 PWL(
+ 0 0 9.95n 0 10.05n {vddd} 14.95n {vddd} 15.05n 0 19.95n 0 20.05n {vddd} 24.95n {vddd}
+ 25.05n 0 29.95n 0 30.05n {vddd} 34.95n {vddd} 35.05n 0 39.95n 0 40.05n {vddd} 44.95n {vddd}
+ 45.05n 0 49.95n 0 50.05n {vddd} 54.95n {vddd} 55.05n 0 59.95n 0 60.05n {vddd} 64.95n {vddd}
+ 65.05n 0 69.95n 0 70.05n {vddd} 74.95n {vddd} 75.05n 0 79.95n 0 80.05n {vddd} 84.95n {vddd}
+ 85.05n 0 89.95n 0 90.05n {vddd} 94.95n {vddd} 95.05n 0 99.95n 0 100.05n {vddd} 104.95n {vddd}
+ 105.05n 0 109.95n 0 110.05n {vddd} 114.95n {vddd} 115.05n 0 119.95n 0 120.05n {vddd} 124.95n {vddd}
+ 125.05n 0 129.95n 0 130.05n {vddd} 134.95n {vddd} 135.05n 0 139.95n 0 140.05n {vddd} 144.95n {vddd}
+ 145.05n 0 149.95n 0 150.05n {vddd} 154.95n {vddd} 155.05n 0 159.95n 0 160.05n {vddd} 164.95n {vddd}
+ 165.05n 0 169.95n 0 170.05n {vddd} 174.95n {vddd} 175.05n 0 179.95n 0 180.05n {vddd} 184.95n {vddd}
+ 185.05n 0 189.95n 0 190.05n {vddd} 194.95n {vddd} 195.05n 0 199.95n 0 200.05n {vddd} 204.95n {vddd}
+ 205.05n 0 209.95n 0 210.05n {vddd} 214.95n {vddd} 215.05n 0 219.95n 0 220.05n {vddd} 224.95n {vddd}
+ 225.05n 0 229.95n 0 230.05n {vddd} 234.95n {vddd} 235.05n 0 239.95n 0 240.05n {vddd} 244.95n {vddd}
+ 245.05n 0 249.95n 0 250.05n {vddd} 254.95n {vddd} 255.05n 0 259.95n 0 260.05n {vddd} 264.95n {vddd}
+ 265.05n 0 269.95n 0 270.05n {vddd} 274.95n {vddd} 275.05n 0 279.95n 0 280.05n {vddd} 284.95n {vddd}
+ 285.05n 0 289.95n 0 290.05n {vddd} 294.95n {vddd} 295.05n 0 299.95n 0 300.05n {vddd} 304.95n {vddd}
+ 305.05n 0 309.95n 0 310.05n {vddd} 314.95n {vddd} 315.05n 0 319.95n 0 320.05n {vddd} 324.95n {vddd}
+ 325.05n 0 329.95n 0 330.05n {vddd} 334.95n {vddd} 335.05n 0 339.95n 0 340.05n {vddd} 344.95n {vddd}
+ 345.05n 0 349.95n 0 350.05n {vddd} 354.95n {vddd} 355.05n 0 359.95n 0 360.05n {vddd} 364.95n {vddd}
+ 365.05n 0 369.95n 0 370.05n {vddd} 374.95n {vddd} 375.05n 0 379.95n 0 380.05n {vddd} 384.95n {vddd}
+ 385.05n 0 389.95n 0 390.05n {vddd} 394.95n {vddd} 395.05n 0 399.95n 0 400.05n {vddd} 404.95n {vddd}
+ 405.05n 0 409.95n 0 410.05n {vddd} 414.95n {vddd} 415.05n 0 419.95n 0 420.05n {vddd} 424.95n {vddd}
+ 425.05n 0 429.95n 0 430.05n {vddd} 434.95n {vddd} 435.05n 0 439.95n 0 440.05n {vddd} 444.95n {vddd}
+ 445.05n 0 449.95n 0 450.05n {vddd} 454.95n {vddd} 455.05n 0 459.95n 0 460.05n {vddd} 464.95n {vddd}
+ 465.05n 0 469.95n 0 470.05n {vddd} 474.95n {vddd} 475.05n 0 479.95n 0 480.05n {vddd} 484.95n {vddd}
+ 485.05n 0 489.95n 0 490.05n {vddd} 494.95n {vddd} 495.05n 0 499.95n 0 500.05n {vddd} 504.95n {vddd}
+ 505.05n 0 509.95n 0 510.05n {vddd} 514.95n {vddd} 515.05n 0 519.95n 0 520.05n {vddd} 524.95n {vddd}
+ 525.05n 0 529.95n 0 530.05n {vddd} 534.95n {vddd} 535.05n 0 539.95n 0 540.05n {vddd} 544.95n {vddd}
+ 545.05n 0 549.95n 0 550.05n {vddd} 554.95n {vddd} 555.05n 0 559.95n 0 560.05n {vddd} 564.95n {vddd}
+ 565.05n 0 569.95n 0 570.05n {vddd} 574.95n {vddd} 575.05n 0 579.95n 0 580.05n {vddd} 584.95n {vddd}
+ 585.05n 0 589.95n 0 590.05n {vddd} 594.95n {vddd} 595.05n 0 599.95n 0 600.05n {vddd} 604.95n {vddd}
+ 605.05n 0 609.95n 0 610.05n {vddd} 614.95n {vddd} 615.05n 0 619.95n 0 620.05n {vddd} 624.95n {vddd}
+ 625.05n 0 629.95n 0 630.05n {vddd} 634.95n {vddd} 635.05n 0 639.95n 0 640.05n {vddd} 644.95n {vddd}
+ 645.05n 0 649.95n 0 650.05n {vddd} 654.95n {vddd} 655.05n 0 659.95n 0 660.05n {vddd} 664.95n {vddd}
+ 665.05n 0 669.95n 0 670.05n {vddd} 674.95n {vddd} 675.05n 0 679.95n 0 680.05n {vddd} 684.95n {vddd}
+ 685.05n 0 689.95n 0 690.05n {vddd} 694.95n {vddd} 695.05n 0 699.95n 0 700.05n {vddd} 704.95n {vddd}
+ 705.05n 0 709.95n 0 710.05n {vddd} 714.95n {vddd} 715.05n 0 719.95n 0 720.05n {vddd} 724.95n {vddd}
+ 725.05n 0 729.95n 0 730.05n {vddd} 734.95n {vddd} 735.05n 0 739.95n 0 740.05n {vddd} 744.95n {vddd}
+ 745.05n 0 749.95n 0 750.05n {vddd} 754.95n {vddd} 755.05n 0 759.95n 0 760.05n {vddd} 764.95n {vddd}
+ 765.05n 0 769.95n 0 770.05n {vddd} 774.95n {vddd} 775.05n 0 779.95n 0 780.05n {vddd} 784.95n {vddd}
+ 785.05n 0 789.95n 0 790.05n {vddd} 794.95n {vddd} 795.05n 0 799.95n 0 800.05n {vddd} 804.95n {vddd}
+ 805.05n 0 809.95n 0 810.05n {vddd} 814.95n {vddd} 815.05n 0 819.95n 0 820.05n {vddd} 824.95n {vddd}
+ 825.05n 0 829.95n 0 830.05n {vddd} 834.95n {vddd} 835.05n 0 839.95n 0 840.05n {vddd} 844.95n {vddd}
+ 845.05n 0 849.95n 0 850.05n {vddd} 854.95n {vddd} 855.05n 0 859.95n 0 860.05n {vddd} 864.95n {vddd}
+ 865.05n 0 869.95n 0 870.05n {vddd} 874.95n {vddd} 875.05n 0 879.95n 0 880.05n {vddd} 884.95n {vddd}
+ 885.05n 0 889.95n 0 890.05n {vddd} 894.95n {vddd} 895.05n 0 899.95n 0 900.05n {vddd} 904.95n {vddd}
+ 905.05n 0 909.95n 0 910.05n {vddd} 914.95n {vddd} 915.05n 0 919.95n 0 920.05n {vddd} 924.95n {vddd}
+ 925.05n 0 929.95n 0 930.05n {vddd} 934.95n {vddd} 935.05n 0 939.95n 0 940.05n {vddd} 944.95n {vddd}
+ 945.05n 0 949.95n 0 950.05n {vddd} 954.95n {vddd} 955.05n 0 959.95n 0 960.05n {vddd} 964.95n {vddd}
+ 965.05n 0 969.95n 0 970.05n {vddd} 974.95n {vddd} 975.05n 0 979.95n 0 980.05n {vddd} 984.95n {vddd}
+ 985.05n 0 989.95n 0 990.05n {vddd} 994.95n {vddd} 995.05n 0 999.95n 0 1000.05n {vddd} 1004.95n {vddd}
+ 1005.05n 0 1009.95n 0 1010.05n {vddd} 1014.95n {vddd} 1015.05n 0 1019.95n 0 1020.05n {vddd} 1024.95n {vddd}
+ 1025.05n 0 1029.95n 0 1030.05n {vddd} 1034.95n {vddd} 1035.05n 0 1039.95n 0 1040.05n {vddd} 1044.95n {vddd}
+ 1045.05n 0 1049.95n 0 1050.05n {vddd} 1054.95n {vddd} 1055.05n 0 1059.95n 0 1060.05n {vddd} 1064.95n {vddd}
+ 1065.05n 0 1069.95n 0 1070.05n {vddd} 1074.95n {vddd} 1075.05n 0 1079.95n 0 1080.05n {vddd} 1084.95n {vddd}
+ 1085.05n 0 1089.95n 0 1090.05n {vddd} 1094.95n {vddd} 1095.05n 0 1099.95n 0 1100.05n {vddd} 1104.95n {vddd}
+ 1105.05n 0 1109.95n 0 1110.05n {vddd} 1114.95n {vddd} 1115.05n 0 1119.95n 0 1120.05n {vddd} 1124.95n {vddd}
+ 1125.05n 0 1129.95n 0 1130.05n {vddd} 1134.95n {vddd} 1135.05n 0 1139.95n 0 1140.05n {vddd} 1144.95n {vddd}
+ 1145.05n 0 1149.95n 0 1150.05n {vddd} 1154.95n {vddd} 1155.05n 0 1159.95n 0 1160.05n {vddd} 1164.95n {vddd}
+ 1165.05n 0 1169.95n 0 1170.05n {vddd} 1174.95n {vddd} 1175.05n 0 1179.95n 0 1180.05n {vddd} 1184.95n {vddd}
+ 1185.05n 0 1189.95n 0 1190.05n {vddd} 1194.95n {vddd} 1195.05n 0 1199.95n 0 1200.05n {vddd} 1204.95n {vddd}
+ 1205.05n 0 1209.95n 0 1210.05n {vddd} 1214.95n {vddd} 1215.05n 0 1219.95n 0 1220.05n {vddd} 1224.95n {vddd}
+ 1225.05n 0 1229.95n 0 1230.05n {vddd} 1234.95n {vddd} 1235.05n 0 1239.95n 0 1240.05n {vddd} 1244.95n {vddd}
+ 1245.05n 0 1249.95n 0 1250.05n {vddd} 1254.95n {vddd} 1255.05n 0 1259.95n 0 1260.05n {vddd} 1264.95n {vddd}
+ 1265.05n 0 1269.95n 0 1270.05n {vddd} 1274.95n {vddd} 1275.05n 0 1279.95n 0 1280.05n {vddd} 1284.95n {vddd}
+ 1285.05n 0 1289.95n 0 1290.05n {vddd} 1294.95n {vddd} 1295.05n 0 1299.95n 0 1300.05n {vddd} 1304.95n {vddd}
+ 1305.05n 0 1309.95n 0 1310.05n {vddd} 1314.95n {vddd} 1315.05n 0 1319.95n 0 1320.05n {vddd} 1324.95n {vddd}
+ 1325.05n 0 1329.95n 0 1330.05n {vddd} 1334.95n {vddd} 1335.05n 0 1339.95n 0 1340.05n {vddd} 1344.95n {vddd}
+ 1345.05n 0 1349.95n 0 1350.05n {vddd} 1354.95n {vddd} 1355.05n 0 1359.95n 0 1360.05n {vddd} 1364.95n {vddd}
+ 1365.05n 0 1369.95n 0 1370.05n {vddd} 1374.95n {vddd} 1375.05n 0 1379.95n 0 1380.05n {vddd} 1384.95n {vddd}
+ 1385.05n 0 1389.95n 0 1390.05n {vddd} 1394.95n {vddd} 1395.05n 0 1399.95n 0 1400.05n {vddd} 1404.95n {vddd}
+ 1405.05n 0 1409.95n 0 1410.05n {vddd} 1414.95n {vddd} 1415.05n 0 1419.95n 0 1420.05n {vddd} 1424.95n {vddd}
+ 1425.05n 0 1429.95n 0 1430.05n {vddd} 1434.95n {vddd} 1435.05n 0 1439.95n 0 1440.05n {vddd} 1444.95n {vddd}
+ 1445.05n 0 1449.95n 0 1450.05n {vddd} 1454.95n {vddd} 1455.05n 0 1459.95n 0 1460.05n {vddd} 1464.95n {vddd}
+ 1465.05n 0 1469.95n 0 1470.05n {vddd} 1474.95n {vddd} 1475.05n 0 1479.95n 0 1480.05n {vddd} 1484.95n {vddd}
+ 1485.05n 0 1489.95n 0 1490.05n {vddd} 1494.95n {vddd} 1495.05n 0 1499.95n 0 1500.05n {vddd} 1504.95n {vddd}
+ 1505.05n 0 1509.95n 0 1510.05n {vddd} 1514.95n {vddd} 1515.05n 0 1519.95n 0 1520.05n {vddd} 1524.95n {vddd}
+ 1525.05n 0 1529.95n 0 1530.05n {vddd} 1534.95n {vddd} 1535.05n 0 1539.95n 0 1540.05n {vddd} 1544.95n {vddd}
+ 1545.05n 0 1549.95n 0 1550.05n {vddd} 1554.95n {vddd} 1555.05n 0 1559.95n 0 1560.05n {vddd} 1564.95n {vddd}
+ 1565.05n 0 1569.95n 0 1570.05n {vddd} 1574.95n {vddd} 1575.05n 0 1579.95n 0 1580.05n {vddd} 1584.95n {vddd}
+ 1585.05n 0 1589.95n 0 1590.05n {vddd} 1594.95n {vddd} 1595.05n 0 1599.95n 0 1600.05n {vddd} 1604.95n {vddd}
+ 1605.05n 0 1609.95n 0 1610.05n {vddd} 1614.95n {vddd} 1615.05n 0 1619.95n 0 1620.05n {vddd} 1624.95n {vddd}
+ 1625.05n 0 1629.95n 0 1630.05n {vddd} 1634.95n {vddd} 1635.05n 0 1639.95n 0 1640.05n {vddd} 1644.95n {vddd}
+ 1645.05n 0 1649.95n 0 1650.05n {vddd} 1654.95n {vddd} 1655.05n 0 1659.95n 0 1660.05n {vddd} 1664.95n {vddd}
+ 1665.05n 0 1669.95n 0 1670.05n {vddd} 1674.95n {vddd} 1675.05n 0 1679.95n 0 1680.05n {vddd} 1684.95n {vddd}
+ 1685.05n 0 1689.95n 0 1690.05n {vddd} 1694.95n {vddd} 1695.05n 0 1699.95n 0 1700.05n {vddd} 1704.95n {vddd}
+ 1705.05n 0 1709.95n 0 1710.05n {vddd} 1714.95n {vddd} 1715.05n 0 1719.95n 0 1720.05n {vddd} 1724.95n {vddd}
+ 1725.05n 0 1729.95n 0 1730.05n {vddd} 1734.95n {vddd} 1735.05n 0 1739.95n 0 1740.05n {vddd} 1744.95n {vddd}
+ 1745.05n 0 1749.95n 0 1750.05n {vddd} 1754.95n {vddd} 1755.05n 0 1759.95n 0 1760.05n {vddd} 1764.95n {vddd}
+ 1765.05n 0 1769.95n 0 1770.05n {vddd} 1774.95n {vddd} 1775.05n 0 1779.95n 0 1780.05n {vddd} 1784.95n {vddd}
+ 1785.05n 0 1789.95n 0 1790.05n {vddd} 1794.95n {vddd} 1795.05n 0 1799.95n 0 1800.05n {vddd} 1804.95n {vddd}
+ 1805.05n 0 1809.95n 0 1810.05n {vddd} 1814.95n {vddd} 1815.05n 0 1819.95n 0 1820.05n {vddd} 1824.95n {vddd}
+ 1825.05n 0 1829.95n 0 1830.05n {vddd} 1834.95n {vddd} 1835.05n 0 1839.95n 0 1840.05n {vddd} 1844.95n {vddd}
+ 1845.05n 0 1849.95n 0 1850.05n {vddd} 1854.95n {vddd} 1855.05n 0 1859.95n 0 1860.05n {vddd} 1864.95n {vddd}
+ 1865.05n 0 1869.95n 0 1870.05n {vddd} 1874.95n {vddd} 1875.05n 0 1879.95n 0 1880.05n {vddd} 1884.95n {vddd}
+ 1885.05n 0 1889.95n 0 1890.05n {vddd} 1894.95n {vddd} 1895.05n 0 1899.95n 0 1900.05n {vddd} 1904.95n {vddd}
+ 1905.05n 0 1909.95n 0 1910.05n {vddd} 1914.95n {vddd} 1915.05n 0 1919.95n 0 1920.05n {vddd} 1924.95n {vddd}
+ 1925.05n 0 1929.95n 0 1930.05n {vddd} 1934.95n {vddd} 1935.05n 0 1939.95n 0 1940.05n {vddd} 1944.95n {vddd}
+ 1945.05n 0 1949.95n 0 1950.05n {vddd} 1954.95n {vddd} 1955.05n 0 1959.95n 0 1960.05n {vddd} 1964.95n {vddd}
+ 1965.05n 0 1969.95n 0 1970.05n {vddd} 1974.95n {vddd} 1975.05n 0 1979.95n 0 1980.05n {vddd} 1984.95n {vddd}
+ 1985.05n 0 1989.95n 0 1990.05n {vddd} 1994.95n {vddd} 1995.05n 0 1999.95n 0 2000.05n {vddd} 2004.95n {vddd}
+ 2005.05n 0 2009.95n 0 2010.05n {vddd} 2014.95n {vddd} 2015.05n 0 2019.95n 0 2020.05n {vddd} 2024.95n {vddd}
+ 2025.05n 0 2029.95n 0 2030.05n {vddd} 2034.95n {vddd} 2035.05n 0 2039.95n 0 2040.05n {vddd} 2044.95n {vddd}
+ 2045.05n 0 2049.95n 0 2050.05n {vddd} 2054.95n {vddd} 2055.05n 0 2059.95n 0 2060.05n {vddd} 2064.95n {vddd}
+ 2065.05n 0 2069.95n 0 2070.05n {vddd} 2074.95n {vddd} 2075.05n 0 2079.95n 0 2080.05n {vddd} 2084.95n {vddd}
+ 2085.05n 0 2089.95n 0 2090.05n {vddd} 2094.95n {vddd} 2095.05n 0 2099.95n 0 2100.05n {vddd} 2104.95n {vddd}
+ 2105.05n 0 2109.95n 0 2110.05n {vddd} 2114.95n {vddd} 2115.05n 0 2119.95n 0 2120.05n {vddd} 2124.95n {vddd}
+ 2125.05n 0 2129.95n 0 2130.05n {vddd} 2134.95n {vddd} 2135.05n 0 2139.95n 0 2140.05n {vddd} 2144.95n {vddd}
+ 2145.05n 0 2149.95n 0 2150.05n {vddd} 2154.95n {vddd} 2155.05n 0 2159.95n 0 2160.05n {vddd} 2164.95n {vddd}
+ 2165.05n 0 2169.95n 0 2170.05n {vddd} 2174.95n {vddd} 2175.05n 0 2179.95n 0 2180.05n {vddd} 2184.95n {vddd}
+ 2185.05n 0 2189.95n 0 2190.05n {vddd} 2194.95n {vddd} 2195.05n 0 2199.95n 0 2200.05n {vddd} 2204.95n {vddd}
+ 2205.05n 0 2209.95n 0 2210.05n {vddd} 2214.95n {vddd} 2215.05n 0 2219.95n 0 2220.05n {vddd} 2224.95n {vddd}
+ 2225.05n 0 2229.95n 0 2230.05n {vddd} 2234.95n {vddd} 2235.05n 0 2239.95n 0 2240.05n {vddd} 2244.95n {vddd}
+ 2245.05n 0 2249.95n 0 2250.05n {vddd} 2254.95n {vddd} 2255.05n 0 2259.95n 0 2260.05n {vddd} 2264.95n {vddd}
+ 2265.05n 0 2269.95n 0 2270.05n {vddd} 2274.95n {vddd} 2275.05n 0 2279.95n 0 2280.05n {vddd} 2284.95n {vddd}
+ 2285.05n 0 2289.95n 0 2290.05n {vddd} 2294.95n {vddd} 2295.05n 0 2299.95n 0 2300.05n {vddd} 2304.95n {vddd}
+ 2305.05n 0 2309.95n 0 2310.05n {vddd} 2314.95n {vddd} 2315.05n 0 2319.95n 0 2320.05n {vddd} 2324.95n {vddd}
+ 2325.05n 0 2329.95n 0 2330.05n {vddd} 2334.95n {vddd} 2335.05n 0 2339.95n 0 2340.05n {vddd} 2344.95n {vddd}
+ 2345.05n 0 2349.95n 0 2350.05n {vddd} 2354.95n {vddd} 2355.05n 0 2359.95n 0 2360.05n {vddd} 2364.95n {vddd}
+ 2365.05n 0 2369.95n 0 2370.05n {vddd} 2374.95n {vddd} 2375.05n 0 2379.95n 0 2380.05n {vddd} 2384.95n {vddd}
+ 2385.05n 0 2389.95n 0 2390.05n {vddd} 2394.95n {vddd} 2395.05n 0 2399.95n 0 2400.05n {vddd} 2404.95n {vddd}
+ 2405.05n 0 2409.95n 0 2410.05n {vddd} 2414.95n {vddd} 2415.05n 0 2419.95n 0 2420.05n {vddd} 2424.95n {vddd}
+ 2425.05n 0 2429.95n 0 2430.05n {vddd} 2434.95n {vddd} 2435.05n 0 2439.95n 0 2440.05n {vddd} 2444.95n {vddd}
+ 2445.05n 0 2449.95n 0 2450.05n {vddd} 2454.95n {vddd} 2455.05n 0 2459.95n 0 2460.05n {vddd} 2464.95n {vddd}
+ 2465.05n 0 2469.95n 0 2470.05n {vddd} 2474.95n {vddd} 2475.05n 0 2479.95n 0 2480.05n {vddd} 2484.95n {vddd}
+ 2485.05n 0 2489.95n 0 2490.05n {vddd} 2494.95n {vddd} 2495.05n 0 2499.95n 0 2500.05n {vddd} 2504.95n {vddd}
+ 2505.05n 0 2509.95n 0 2510.05n {vddd} 2514.95n {vddd} 2515.05n 0 2519.95n 0 2520.05n {vddd} 2524.95n {vddd}
+ 2525.05n 0 2529.95n 0 2530.05n {vddd} 2534.95n {vddd} 2535.05n 0 2539.95n 0 2540.05n {vddd} 2544.95n {vddd}
+ 2545.05n 0 2549.95n 0 2550.05n {vddd} 2554.95n {vddd} 2555.05n 0 2559.95n 0 2560.05n {vddd} 2564.95n {vddd}
+ 2565.05n 0 2569.95n 0 2570.05n {vddd} 2574.95n {vddd} 2575.05n 0 2579.95n 0 2580.05n {vddd} 2584.95n {vddd}
+ 2585.05n 0 2589.95n 0 2590.05n {vddd} 2594.95n {vddd} 2595.05n 0 2599.95n 0 2600.05n {vddd} 2604.95n {vddd}
+ 2605.05n 0 2609.95n 0 2610.05n {vddd} 2614.95n {vddd} 2615.05n 0 2619.95n 0 2620.05n {vddd} 2624.95n {vddd}
+ 2625.05n 0)
VRST rst_s 0 PWL(
+ 0 0 24.95n 0 25.05n {vddd} 2611.95n {vddd} 2612.05n 0)
VD0 d0_s 0 PWL(
+ 0 0 4.95n 0 5.05n {vddd} 14.95n {vddd} 15.05n 0 24.95n 0 25.05n {vddd} 34.95n {vddd}
+ 35.05n 0 44.95n 0 45.05n {vddd} 54.95n {vddd} 55.05n 0 64.95n 0 65.05n {vddd} 74.95n {vddd}
+ 75.05n 0 84.95n 0 85.05n {vddd} 94.95n {vddd} 95.05n 0 104.95n 0 105.05n {vddd} 114.95n {vddd}
+ 115.05n 0 124.95n 0 125.05n {vddd} 134.95n {vddd} 135.05n 0 144.95n 0 145.05n {vddd} 154.95n {vddd}
+ 155.05n 0 164.95n 0 165.05n {vddd} 174.95n {vddd} 175.05n 0 184.95n 0 185.05n {vddd} 194.95n {vddd}
+ 195.05n 0 204.95n 0 205.05n {vddd} 214.95n {vddd} 215.05n 0 224.95n 0 225.05n {vddd} 234.95n {vddd}
+ 235.05n 0 244.95n 0 245.05n {vddd} 254.95n {vddd} 255.05n 0 264.95n 0 265.05n {vddd} 274.95n {vddd}
+ 275.05n 0 284.95n 0 285.05n {vddd} 294.95n {vddd} 295.05n 0 304.95n 0 305.05n {vddd} 314.95n {vddd}
+ 315.05n 0 324.95n 0 325.05n {vddd} 334.95n {vddd} 335.05n 0 344.95n 0 345.05n {vddd} 354.95n {vddd}
+ 355.05n 0 364.95n 0 365.05n {vddd} 374.95n {vddd} 375.05n 0 384.95n 0 385.05n {vddd} 394.95n {vddd}
+ 395.05n 0 404.95n 0 405.05n {vddd} 414.95n {vddd} 415.05n 0 424.95n 0 425.05n {vddd} 434.95n {vddd}
+ 435.05n 0 444.95n 0 445.05n {vddd} 454.95n {vddd} 455.05n 0 464.95n 0 465.05n {vddd} 474.95n {vddd}
+ 475.05n 0 484.95n 0 485.05n {vddd} 494.95n {vddd} 495.05n 0 504.95n 0 505.05n {vddd} 514.95n {vddd}
+ 515.05n 0 524.95n 0 525.05n {vddd} 534.95n {vddd} 535.05n 0 544.95n 0 545.05n {vddd} 554.95n {vddd}
+ 555.05n 0 564.95n 0 565.05n {vddd} 574.95n {vddd} 575.05n 0 584.95n 0 585.05n {vddd} 594.95n {vddd}
+ 595.05n 0 604.95n 0 605.05n {vddd} 614.95n {vddd} 615.05n 0 624.95n 0 625.05n {vddd} 634.95n {vddd}
+ 635.05n 0 644.95n 0 645.05n {vddd} 654.95n {vddd} 655.05n 0 664.95n 0 665.05n {vddd} 674.95n {vddd}
+ 675.05n 0 684.95n 0 685.05n {vddd} 694.95n {vddd} 695.05n 0 704.95n 0 705.05n {vddd} 714.95n {vddd}
+ 715.05n 0 724.95n 0 725.05n {vddd} 734.95n {vddd} 735.05n 0 744.95n 0 745.05n {vddd} 754.95n {vddd}
+ 755.05n 0 764.95n 0 765.05n {vddd} 774.95n {vddd} 775.05n 0 784.95n 0 785.05n {vddd} 794.95n {vddd}
+ 795.05n 0 804.95n 0 805.05n {vddd} 814.95n {vddd} 815.05n 0 824.95n 0 825.05n {vddd} 834.95n {vddd}
+ 835.05n 0 844.95n 0 845.05n {vddd} 854.95n {vddd} 855.05n 0 864.95n 0 865.05n {vddd} 874.95n {vddd}
+ 875.05n 0 884.95n 0 885.05n {vddd} 894.95n {vddd} 895.05n 0 904.95n 0 905.05n {vddd} 914.95n {vddd}
+ 915.05n 0 924.95n 0 925.05n {vddd} 934.95n {vddd} 935.05n 0 944.95n 0 945.05n {vddd} 954.95n {vddd}
+ 955.05n 0 964.95n 0 965.05n {vddd} 974.95n {vddd} 975.05n 0 984.95n 0 985.05n {vddd} 994.95n {vddd}
+ 995.05n 0 1004.95n 0 1005.05n {vddd} 1014.95n {vddd} 1015.05n 0 1024.95n 0 1025.05n {vddd} 1034.95n {vddd}
+ 1035.05n 0 1044.95n 0 1045.05n {vddd} 1054.95n {vddd} 1055.05n 0 1064.95n 0 1065.05n {vddd} 1074.95n {vddd}
+ 1075.05n 0 1084.95n 0 1085.05n {vddd} 1094.95n {vddd} 1095.05n 0 1104.95n 0 1105.05n {vddd} 1114.95n {vddd}
+ 1115.05n 0 1124.95n 0 1125.05n {vddd} 1134.95n {vddd} 1135.05n 0 1144.95n 0 1145.05n {vddd} 1154.95n {vddd}
+ 1155.05n 0 1164.95n 0 1165.05n {vddd} 1174.95n {vddd} 1175.05n 0 1184.95n 0 1185.05n {vddd} 1194.95n {vddd}
+ 1195.05n 0 1204.95n 0 1205.05n {vddd} 1214.95n {vddd} 1215.05n 0 1224.95n 0 1225.05n {vddd} 1234.95n {vddd}
+ 1235.05n 0 1244.95n 0 1245.05n {vddd} 1254.95n {vddd} 1255.05n 0 1264.95n 0 1265.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1284.95n 0 1285.05n {vddd} 1294.95n {vddd} 1295.05n 0 1304.95n 0 1305.05n {vddd} 1314.95n {vddd}
+ 1315.05n 0 1324.95n 0 1325.05n {vddd} 1334.95n {vddd} 1335.05n 0 1344.95n 0 1345.05n {vddd} 1354.95n {vddd}
+ 1355.05n 0 1364.95n 0 1365.05n {vddd} 1374.95n {vddd} 1375.05n 0 1384.95n 0 1385.05n {vddd} 1394.95n {vddd}
+ 1395.05n 0 1404.95n 0 1405.05n {vddd} 1414.95n {vddd} 1415.05n 0 1424.95n 0 1425.05n {vddd} 1434.95n {vddd}
+ 1435.05n 0 1444.95n 0 1445.05n {vddd} 1454.95n {vddd} 1455.05n 0 1464.95n 0 1465.05n {vddd} 1474.95n {vddd}
+ 1475.05n 0 1484.95n 0 1485.05n {vddd} 1494.95n {vddd} 1495.05n 0 1504.95n 0 1505.05n {vddd} 1514.95n {vddd}
+ 1515.05n 0 1524.95n 0 1525.05n {vddd} 1534.95n {vddd} 1535.05n 0 1544.95n 0 1545.05n {vddd} 1554.95n {vddd}
+ 1555.05n 0 1564.95n 0 1565.05n {vddd} 1574.95n {vddd} 1575.05n 0 1584.95n 0 1585.05n {vddd} 1594.95n {vddd}
+ 1595.05n 0 1604.95n 0 1605.05n {vddd} 1614.95n {vddd} 1615.05n 0 1624.95n 0 1625.05n {vddd} 1634.95n {vddd}
+ 1635.05n 0 1644.95n 0 1645.05n {vddd} 1654.95n {vddd} 1655.05n 0 1664.95n 0 1665.05n {vddd} 1674.95n {vddd}
+ 1675.05n 0 1684.95n 0 1685.05n {vddd} 1694.95n {vddd} 1695.05n 0 1704.95n 0 1705.05n {vddd} 1714.95n {vddd}
+ 1715.05n 0 1724.95n 0 1725.05n {vddd} 1734.95n {vddd} 1735.05n 0 1744.95n 0 1745.05n {vddd} 1754.95n {vddd}
+ 1755.05n 0 1764.95n 0 1765.05n {vddd} 1774.95n {vddd} 1775.05n 0 1784.95n 0 1785.05n {vddd} 1794.95n {vddd}
+ 1795.05n 0 1804.95n 0 1805.05n {vddd} 1814.95n {vddd} 1815.05n 0 1824.95n 0 1825.05n {vddd} 1834.95n {vddd}
+ 1835.05n 0 1844.95n 0 1845.05n {vddd} 1854.95n {vddd} 1855.05n 0 1864.95n 0 1865.05n {vddd} 1874.95n {vddd}
+ 1875.05n 0 1884.95n 0 1885.05n {vddd} 1894.95n {vddd} 1895.05n 0 1904.95n 0 1905.05n {vddd} 1914.95n {vddd}
+ 1915.05n 0 1924.95n 0 1925.05n {vddd} 1934.95n {vddd} 1935.05n 0 1944.95n 0 1945.05n {vddd} 1954.95n {vddd}
+ 1955.05n 0 1964.95n 0 1965.05n {vddd} 1974.95n {vddd} 1975.05n 0 1984.95n 0 1985.05n {vddd} 1994.95n {vddd}
+ 1995.05n 0 2004.95n 0 2005.05n {vddd} 2014.95n {vddd} 2015.05n 0 2024.95n 0 2025.05n {vddd} 2034.95n {vddd}
+ 2035.05n 0 2044.95n 0 2045.05n {vddd} 2054.95n {vddd} 2055.05n 0 2064.95n 0 2065.05n {vddd} 2074.95n {vddd}
+ 2075.05n 0 2084.95n 0 2085.05n {vddd} 2094.95n {vddd} 2095.05n 0 2104.95n 0 2105.05n {vddd} 2114.95n {vddd}
+ 2115.05n 0 2124.95n 0 2125.05n {vddd} 2134.95n {vddd} 2135.05n 0 2144.95n 0 2145.05n {vddd} 2154.95n {vddd}
+ 2155.05n 0 2164.95n 0 2165.05n {vddd} 2174.95n {vddd} 2175.05n 0 2184.95n 0 2185.05n {vddd} 2194.95n {vddd}
+ 2195.05n 0 2204.95n 0 2205.05n {vddd} 2214.95n {vddd} 2215.05n 0 2224.95n 0 2225.05n {vddd} 2234.95n {vddd}
+ 2235.05n 0 2244.95n 0 2245.05n {vddd} 2254.95n {vddd} 2255.05n 0 2264.95n 0 2265.05n {vddd} 2274.95n {vddd}
+ 2275.05n 0 2284.95n 0 2285.05n {vddd} 2294.95n {vddd} 2295.05n 0 2304.95n 0 2305.05n {vddd} 2314.95n {vddd}
+ 2315.05n 0 2324.95n 0 2325.05n {vddd} 2334.95n {vddd} 2335.05n 0 2344.95n 0 2345.05n {vddd} 2354.95n {vddd}
+ 2355.05n 0 2364.95n 0 2365.05n {vddd} 2374.95n {vddd} 2375.05n 0 2384.95n 0 2385.05n {vddd} 2394.95n {vddd}
+ 2395.05n 0 2404.95n 0 2405.05n {vddd} 2414.95n {vddd} 2415.05n 0 2424.95n 0 2425.05n {vddd} 2434.95n {vddd}
+ 2435.05n 0 2444.95n 0 2445.05n {vddd} 2454.95n {vddd} 2455.05n 0 2464.95n 0 2465.05n {vddd} 2474.95n {vddd}
+ 2475.05n 0 2484.95n 0 2485.05n {vddd} 2494.95n {vddd} 2495.05n 0 2504.95n 0 2505.05n {vddd} 2514.95n {vddd}
+ 2515.05n 0 2524.95n 0 2525.05n {vddd} 2534.95n {vddd} 2535.05n 0 2544.95n 0 2545.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0 2564.95n 0 2565.05n {vddd} 2574.95n {vddd} 2575.05n 0 2584.95n 0 2585.05n {vddd} 2594.95n {vddd}
+ 2595.05n 0 2604.95n 0 2605.05n {vddd} 2614.95n {vddd} 2615.05n 0 2624.95n 0 2625.05n {vddd})
VD1 d1_s 0 PWL(
+ 0 0 14.95n 0 15.05n {vddd} 34.95n {vddd} 35.05n 0 54.95n 0 55.05n {vddd} 74.95n {vddd}
+ 75.05n 0 94.95n 0 95.05n {vddd} 114.95n {vddd} 115.05n 0 134.95n 0 135.05n {vddd} 154.95n {vddd}
+ 155.05n 0 174.95n 0 175.05n {vddd} 194.95n {vddd} 195.05n 0 214.95n 0 215.05n {vddd} 234.95n {vddd}
+ 235.05n 0 254.95n 0 255.05n {vddd} 274.95n {vddd} 275.05n 0 294.95n 0 295.05n {vddd} 314.95n {vddd}
+ 315.05n 0 334.95n 0 335.05n {vddd} 354.95n {vddd} 355.05n 0 374.95n 0 375.05n {vddd} 394.95n {vddd}
+ 395.05n 0 414.95n 0 415.05n {vddd} 434.95n {vddd} 435.05n 0 454.95n 0 455.05n {vddd} 474.95n {vddd}
+ 475.05n 0 494.95n 0 495.05n {vddd} 514.95n {vddd} 515.05n 0 534.95n 0 535.05n {vddd} 554.95n {vddd}
+ 555.05n 0 574.95n 0 575.05n {vddd} 594.95n {vddd} 595.05n 0 614.95n 0 615.05n {vddd} 634.95n {vddd}
+ 635.05n 0 654.95n 0 655.05n {vddd} 674.95n {vddd} 675.05n 0 694.95n 0 695.05n {vddd} 714.95n {vddd}
+ 715.05n 0 734.95n 0 735.05n {vddd} 754.95n {vddd} 755.05n 0 774.95n 0 775.05n {vddd} 794.95n {vddd}
+ 795.05n 0 814.95n 0 815.05n {vddd} 834.95n {vddd} 835.05n 0 854.95n 0 855.05n {vddd} 874.95n {vddd}
+ 875.05n 0 894.95n 0 895.05n {vddd} 914.95n {vddd} 915.05n 0 934.95n 0 935.05n {vddd} 954.95n {vddd}
+ 955.05n 0 974.95n 0 975.05n {vddd} 994.95n {vddd} 995.05n 0 1014.95n 0 1015.05n {vddd} 1034.95n {vddd}
+ 1035.05n 0 1054.95n 0 1055.05n {vddd} 1074.95n {vddd} 1075.05n 0 1094.95n 0 1095.05n {vddd} 1114.95n {vddd}
+ 1115.05n 0 1134.95n 0 1135.05n {vddd} 1154.95n {vddd} 1155.05n 0 1174.95n 0 1175.05n {vddd} 1194.95n {vddd}
+ 1195.05n 0 1214.95n 0 1215.05n {vddd} 1234.95n {vddd} 1235.05n 0 1254.95n 0 1255.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1294.95n 0 1295.05n {vddd} 1314.95n {vddd} 1315.05n 0 1334.95n 0 1335.05n {vddd} 1354.95n {vddd}
+ 1355.05n 0 1374.95n 0 1375.05n {vddd} 1394.95n {vddd} 1395.05n 0 1414.95n 0 1415.05n {vddd} 1434.95n {vddd}
+ 1435.05n 0 1454.95n 0 1455.05n {vddd} 1474.95n {vddd} 1475.05n 0 1494.95n 0 1495.05n {vddd} 1514.95n {vddd}
+ 1515.05n 0 1534.95n 0 1535.05n {vddd} 1554.95n {vddd} 1555.05n 0 1574.95n 0 1575.05n {vddd} 1594.95n {vddd}
+ 1595.05n 0 1614.95n 0 1615.05n {vddd} 1634.95n {vddd} 1635.05n 0 1654.95n 0 1655.05n {vddd} 1674.95n {vddd}
+ 1675.05n 0 1694.95n 0 1695.05n {vddd} 1714.95n {vddd} 1715.05n 0 1734.95n 0 1735.05n {vddd} 1754.95n {vddd}
+ 1755.05n 0 1774.95n 0 1775.05n {vddd} 1794.95n {vddd} 1795.05n 0 1814.95n 0 1815.05n {vddd} 1834.95n {vddd}
+ 1835.05n 0 1854.95n 0 1855.05n {vddd} 1874.95n {vddd} 1875.05n 0 1894.95n 0 1895.05n {vddd} 1914.95n {vddd}
+ 1915.05n 0 1934.95n 0 1935.05n {vddd} 1954.95n {vddd} 1955.05n 0 1974.95n 0 1975.05n {vddd} 1994.95n {vddd}
+ 1995.05n 0 2014.95n 0 2015.05n {vddd} 2034.95n {vddd} 2035.05n 0 2054.95n 0 2055.05n {vddd} 2074.95n {vddd}
+ 2075.05n 0 2094.95n 0 2095.05n {vddd} 2114.95n {vddd} 2115.05n 0 2134.95n 0 2135.05n {vddd} 2154.95n {vddd}
+ 2155.05n 0 2174.95n 0 2175.05n {vddd} 2194.95n {vddd} 2195.05n 0 2214.95n 0 2215.05n {vddd} 2234.95n {vddd}
+ 2235.05n 0 2254.95n 0 2255.05n {vddd} 2274.95n {vddd} 2275.05n 0 2294.95n 0 2295.05n {vddd} 2314.95n {vddd}
+ 2315.05n 0 2334.95n 0 2335.05n {vddd} 2354.95n {vddd} 2355.05n 0 2374.95n 0 2375.05n {vddd} 2394.95n {vddd}
+ 2395.05n 0 2414.95n 0 2415.05n {vddd} 2434.95n {vddd} 2435.05n 0 2454.95n 0 2455.05n {vddd} 2474.95n {vddd}
+ 2475.05n 0 2494.95n 0 2495.05n {vddd} 2514.95n {vddd} 2515.05n 0 2534.95n 0 2535.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0 2574.95n 0 2575.05n {vddd} 2594.95n {vddd} 2595.05n 0 2614.95n 0 2615.05n {vddd})
VD2 d2_s 0 PWL(
+ 0 0 34.95n 0 35.05n {vddd} 74.95n {vddd} 75.05n 0 114.95n 0 115.05n {vddd} 154.95n {vddd}
+ 155.05n 0 194.95n 0 195.05n {vddd} 234.95n {vddd} 235.05n 0 274.95n 0 275.05n {vddd} 314.95n {vddd}
+ 315.05n 0 354.95n 0 355.05n {vddd} 394.95n {vddd} 395.05n 0 434.95n 0 435.05n {vddd} 474.95n {vddd}
+ 475.05n 0 514.95n 0 515.05n {vddd} 554.95n {vddd} 555.05n 0 594.95n 0 595.05n {vddd} 634.95n {vddd}
+ 635.05n 0 674.95n 0 675.05n {vddd} 714.95n {vddd} 715.05n 0 754.95n 0 755.05n {vddd} 794.95n {vddd}
+ 795.05n 0 834.95n 0 835.05n {vddd} 874.95n {vddd} 875.05n 0 914.95n 0 915.05n {vddd} 954.95n {vddd}
+ 955.05n 0 994.95n 0 995.05n {vddd} 1034.95n {vddd} 1035.05n 0 1074.95n 0 1075.05n {vddd} 1114.95n {vddd}
+ 1115.05n 0 1154.95n 0 1155.05n {vddd} 1194.95n {vddd} 1195.05n 0 1234.95n 0 1235.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1314.95n 0 1315.05n {vddd} 1354.95n {vddd} 1355.05n 0 1394.95n 0 1395.05n {vddd} 1434.95n {vddd}
+ 1435.05n 0 1474.95n 0 1475.05n {vddd} 1514.95n {vddd} 1515.05n 0 1554.95n 0 1555.05n {vddd} 1594.95n {vddd}
+ 1595.05n 0 1634.95n 0 1635.05n {vddd} 1674.95n {vddd} 1675.05n 0 1714.95n 0 1715.05n {vddd} 1754.95n {vddd}
+ 1755.05n 0 1794.95n 0 1795.05n {vddd} 1834.95n {vddd} 1835.05n 0 1874.95n 0 1875.05n {vddd} 1914.95n {vddd}
+ 1915.05n 0 1954.95n 0 1955.05n {vddd} 1994.95n {vddd} 1995.05n 0 2034.95n 0 2035.05n {vddd} 2074.95n {vddd}
+ 2075.05n 0 2114.95n 0 2115.05n {vddd} 2154.95n {vddd} 2155.05n 0 2194.95n 0 2195.05n {vddd} 2234.95n {vddd}
+ 2235.05n 0 2274.95n 0 2275.05n {vddd} 2314.95n {vddd} 2315.05n 0 2354.95n 0 2355.05n {vddd} 2394.95n {vddd}
+ 2395.05n 0 2434.95n 0 2435.05n {vddd} 2474.95n {vddd} 2475.05n 0 2514.95n 0 2515.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0 2594.95n 0 2595.05n {vddd})
VD3 d3_s 0 PWL(
+ 0 0 74.95n 0 75.05n {vddd} 154.95n {vddd} 155.05n 0 234.95n 0 235.05n {vddd} 314.95n {vddd}
+ 315.05n 0 394.95n 0 395.05n {vddd} 474.95n {vddd} 475.05n 0 554.95n 0 555.05n {vddd} 634.95n {vddd}
+ 635.05n 0 714.95n 0 715.05n {vddd} 794.95n {vddd} 795.05n 0 874.95n 0 875.05n {vddd} 954.95n {vddd}
+ 955.05n 0 1034.95n 0 1035.05n {vddd} 1114.95n {vddd} 1115.05n 0 1194.95n 0 1195.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1354.95n 0 1355.05n {vddd} 1434.95n {vddd} 1435.05n 0 1514.95n 0 1515.05n {vddd} 1594.95n {vddd}
+ 1595.05n 0 1674.95n 0 1675.05n {vddd} 1754.95n {vddd} 1755.05n 0 1834.95n 0 1835.05n {vddd} 1914.95n {vddd}
+ 1915.05n 0 1994.95n 0 1995.05n {vddd} 2074.95n {vddd} 2075.05n 0 2154.95n 0 2155.05n {vddd} 2234.95n {vddd}
+ 2235.05n 0 2314.95n 0 2315.05n {vddd} 2394.95n {vddd} 2395.05n 0 2474.95n 0 2475.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0)
VD4 d4_s 0 PWL(
+ 0 0 154.95n 0 155.05n {vddd} 314.95n {vddd} 315.05n 0 474.95n 0 475.05n {vddd} 634.95n {vddd}
+ 635.05n 0 794.95n 0 795.05n {vddd} 954.95n {vddd} 955.05n 0 1114.95n 0 1115.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1434.95n 0 1435.05n {vddd} 1594.95n {vddd} 1595.05n 0 1754.95n 0 1755.05n {vddd} 1914.95n {vddd}
+ 1915.05n 0 2074.95n 0 2075.05n {vddd} 2234.95n {vddd} 2235.05n 0 2394.95n 0 2395.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0)
VD5 d5_s 0 PWL(
+ 0 0 314.95n 0 315.05n {vddd} 634.95n {vddd} 635.05n 0 954.95n 0 955.05n {vddd} 1274.95n {vddd}
+ 1275.05n 0 1594.95n 0 1595.05n {vddd} 1914.95n {vddd} 1915.05n 0 2234.95n 0 2235.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0)
VD6 d6_s 0 PWL(
+ 0 0 634.95n 0 635.05n {vddd} 1274.95n {vddd} 1275.05n 0 1914.95n 0 1915.05n {vddd} 2554.95n {vddd}
+ 2555.05n 0)
VD7 d7_s 0 PWL(
+ 0 0 1274.95n 0 1275.05n {vddd} 2554.95n {vddd} 2555.05n 0)
RCLK clk_s clk 50
RRST rst_s rst_n 50
RD0 d0_s d0 50
RD1 d1_s d1 50
RD2 d2_s d2 50
RD3 d3_s d3 50
RD4 d4_s d4 50
RD5 d5_s d5 50
RD6 d6_s d6 50
RD7 d7_s d7 50

.control
* operating point, never a silent transient one
optran 1 1 1 0 1n 0
op
let op_ran = 0
if length(v(dvdd)) > 0
  let op_ran = 1
end
if op_ran = 0
  echo "gates: the operating point failed"
  quit 1
end

* 263 cycles
save clk rst_n dvdd vddd#branch t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
tran 0.5n 2630n 0 10n
let tran_ran = 0
if length(v(t0)) > 0
  let tran_ran = 1
end
if tran_ran = 0
  echo "gates: the transient failed"
  quit 1
end
* an aborted transient (timestep too small) keeps what it computed: it must reach 2630 ns
let t_end = time[length(time) - 1]
if t_end < 2629.999n
  echo "gates: the transient stopped at $&t_end s"
  quit 1
end

* energy drawn from VDDD
let p_vddd = -v(dvdd) * i(vddd)
let e_vddd = integ(p_vddd)
let e_ran = 0
if length(e_vddd) = length(time)
  let e_ran = 1
end
if e_ran = 0
  echo "gates: the supply energy was not computed"
  quit 1
end

* samples on a 0.5 ns grid, i = 20 j + phase
linearize clk rst_n dvdd e_vddd t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0
let nsamp = length(time)
if nsamp < 5261
  echo "gates: the sampled record is short"
  quit 1
end
let idx = vector(nsamp)
let cyc = floor(idx / 20)
let ph = idx - 20 * cyc
* instants jT + 4.5 ns and jT + 9.5 ns
let sel = (ph eq 9) + (ph eq 19)
* expected register: 0x80 before the capture at 50 ns and from the reset at 2612 ns
let run = (cyc ge 5) * (cyc le 260)
let code = run * (cyc - 256 * floor(cyc / 256)) + (1 - run) * 128
let msb = floor(code / 16)
let lsb = code - 16 * msb
let vhi = 0.9 * dvdd
let vlo = 0.1 * dvdd
let bad = 0 * idx
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let want = msb gt $k
  let got = t$k
  let bad = bad + want * (got lt vhi) + (1 - want) * (got gt vlo)
end
foreach k 0 1 2 3
  let want = floor(lsb / 2^$k) - 2 * floor(lsb / 2^($k + 1))
  let got = b$k
  let bad = bad + want * (got lt vhi) + (1 - want) * (got gt vlo)
end
let nsel = floor(mean(sel) * nsamp + 0.5)
let mismatches = floor(mean(sel * bad) * nsamp + 0.5)
let nchecks = nsel * 19
echo "gates: checked $&nchecks bit-instants ($&nsel sample instants of 19 outputs)"
if nsel < 526
  echo "gates: too few sample instants"
  quit 1
end
* mean power over the 256 code cycles, 47.5 ns to 2607.5 ns
let e_codes = e_vddd[5215] - e_vddd[95]
if e_codes <= 0
  echo "gates: no supply energy over the code cycles"
  quit 1
end
let power_mw = e_codes / 2560n * 1e3
let energy_pj = e_codes / 256 * 1e12
echo "mismatches = $&mismatches"
echo "power_mw = $&power_mw"
echo "energy_pj = $&energy_pj"
quit 0
.endc
.end
