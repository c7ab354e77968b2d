Adder cells with open outputs in the ADC's flow
===============================================

The first flow of the ADC's logic top routed, but its timing reports were refused with 191 drivers without parasitics, nearly all of them the SUM pins of sky130_fd_sc_hd__fa and __ha cells.
Yosys maps every adder onto these cells, including the adders of magnitude comparisons (the decimator's saturation, the calibration's limit on the mean) and the low bits that a rounding shift drops, so many SUM pins drive no net and get no parasitics.
The flow configuration now leaves ADDER_MAP_FILE empty, so ABC maps the arithmetic onto gates and drops the outputs that nothing reads.
The self-test controller alone had passed with the same settings.

The next flow was refused for one open driver, the LO output of a sky130_fd_sc_hd__conb_1 tie cell.
The decimator had a flag that rose at the first clock after reset and then held 1, so that a DEC other
than 00 at that clock would not count as a change; synthesis made it a flop with its D tied high, and
the tie cell's other output was left open. The flag is gone: the DEC register resets to 00, so a DEC
other than 00 restarts the word count at the first clock after reset, which the three held-back words
after reset cover anyway. The model and the testbench's cases follow the RTL, and the flow bench then
met every row with no open driver.
