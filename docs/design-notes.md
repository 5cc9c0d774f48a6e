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
