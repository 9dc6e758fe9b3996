"""Finstep characterisation: stimulus (codes), wrdata reader (wave), polyphase fit (fit), static
INL/DNL (static) and the wideband command bench (wideband). numpy and scipy only."""
