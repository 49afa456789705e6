# Benches: kit buffer pin order

What failed: the first array run drew about 1 mA from the bench's clock source and 0.3 mA from a key
source at the operating point, and the searchlines never moved.

Cause: the kit's cells list the output first (`sg13g2_buf_2 X A VDD VSS`, `sg13g2_inv_1 Y A VDD VSS`). The
decks connected the PWL source to X, so each source fought a buffer output, and every MATCH load inverter
drove its MATCH net.

Fix: every bench instance of a kit buffer or inverter now names the output first. The flip-flop loads
(`Q Q_N CLK D RESET_B`) were already right.
