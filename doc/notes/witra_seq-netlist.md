# witra_seq: jumper sources in the standard-cell netlist

The synchronisers were first written as two-bit vectors with a named alias for the second flop (`assign en_s = en_sync[1]`). Yosys kept both names on one net, and write_spice joined them with a 0 V source (`V0 en_s en_sync.1 DC 0`) in build/seq/witra_seq_cells.sp. An ideal source between cells is not allowed, and `insbuf` only replaced it by a buffer that draws current.

We now write each synchroniser stage as a scalar flop (en_meta, en_s and so on), so no alias is left. The netlist rule in mk/seq.mk fails on any line from write_spice other than a cell instance, so a jumper cannot come back unnoticed.

# witra_seq testbench: clock left unknown after the reset test

The reset test forces clk to x and then releases it. A released variable keeps the forced value until its next assignment, and the clock generator (`clk = ~clk`) keeps x forever, so the bench hung until its watchdog. The test now assigns clk low after the release.
