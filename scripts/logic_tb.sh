#!/usr/bin/env bash
# logic_tb.sh [rtl|gates]: the RTL testbench of finstep_logic in Icarus, on the RTL or the synthesised netlist
set -u -o pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
mode="${1:-rtl}"
work="$(mktemp -d "${TMPDIR:-/tmp}/logic_tb.XXXXXX")"
trap 'rm -rf "$work"' EXIT

case "$mode" in
  rtl)
    sources=("$root/rtl/thermo_decoder.sv" "$root/rtl/finstep_logic.sv")
    ;;
  gates)
    if [ -z "${PDK_ROOT:-}" ]; then
      echo "logic_tb.sh: PDK_ROOT is not set (needed for the kit's cell models)" >&2
      exit 2
    fi
    netlist="$root/build/netlist/finstep_logic.v"
    cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    for f in "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
      if [ ! -f "$f" ]; then
        echo "logic_tb.sh: missing $f (run the synthesis first for the netlist)" >&2
        exit 2
      fi
    done
    sources=("$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist")
    ;;
  *)
    echo "logic_tb.sh: unknown mode '$mode' (rtl or gates)" >&2
    exit 2
    ;;
esac

if ! iverilog -g2012 -o "$work/tb.vvp" -s tb_finstep_logic \
       "${sources[@]}" "$root/rtl/tb_finstep_logic.sv" >"$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "logic_tb.sh: compilation failed" >&2
  exit 1
fi

vvp -n "$work/tb.vvp" >"$work/run.log" 2>&1
status=$?
grep -E '^(FAIL|checks = )' "$work/run.log" | head -40

line="$(grep -E '^failures = [0-9]+$' "$work/run.log" | tail -1)"
if [ -z "$line" ]; then
  tail -20 "$work/run.log" >&2
  echo "logic_tb.sh: the testbench printed no 'failures = N' line" >&2
  exit 1
fi
# A run that reached its end exits 0 whatever N is, because signoff judges N.
echo "$line"
if [ "$status" -ne 0 ]; then
  echo "logic_tb.sh: vvp exited with status $status" >&2
  exit 1
fi
exit 0
