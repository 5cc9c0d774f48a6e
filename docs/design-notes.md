# Design notes: failures met on the way, with cause and fix

Each entry names the bench and corner that showed it.

## clkgen

- **Window gap from transistor delays spread 5:1.** A first delay line of eight
  long-channel inverters gave a CKA/CKB gap of 4.7 ns at ss_cold and 0.87 ns at
  ff_hot (`clk_timing`), so the gap could not be >= 2.5 ns at ff_hot without eating
  the ss_cold window. Cause: inverter delay follows mobility, threshold and VDD
  together. Fix: the gap now comes from a res_high_po x MIM RC (one inverter
  charging 56 kohm into 64 fF): 3.3 ns at ff_hot, 4.4 ns at tt, 6.8 ns at ss_cold.
- **A node named like a port.** The inverted clock was called `ckb`; SPICE names are
  case-insensitive, so it was the port CKB, and CKB rose at the wrong edge
  (`clk_timing`, tt). Fix: internal nodes renamed (`ck_inv`, `ckbw_n`).
- **CKA had the wrong polarity.** NAND followed by two inverters is a NAND; CKA was
  high outside its window (`clk_timing`, tt). Fix: one inverter after the NAND.
- **Clock chatter set all four segments for one phase.** In `regulate` at tt, 100 uA,
  the rail hunted 2.79..2.815 V as planned but every microsecond or so jumped about
  50 mV: for one window all four segments drove while the rail sat near 2.81 V, and
  the ripple was 90..104 mV. Cause: the RC delay's slow edge (about 1 V/ns) went into a
  plain inverter; the supply moved as the other side's window opened at that moment,
  the inverter chattered, and a second CK2 pulse registered the comparators while they
  were being strobed (all three read 0: code 1111). The segment-count table of the
  trace (scripts/segcount.py) showed every decision in the right bracket, which pointed
  at the clock rather than the comparators. Fix: a Schmitt trigger after the RC (about
  +-0.25 V of hysteresis), the RC shortened from 56 to 35 kohm to keep the gap.
