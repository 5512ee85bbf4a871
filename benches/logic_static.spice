* ==============================================================================
* logic_static.spice : logic block in d_cosim with GAIN held at a code
* ==============================================================================
* The including deck sets code (0 to 3). TEST_EN is low and TEST_CLK stopped,
* as in normal operation, and the logic block drives LO_SEL, TEST_P, TEST_N
* and the leg enables.
.param gain1_code={vdd*floor(code/2)} gain0_code={vdd*(code-2*floor(code/2))}
Vgain1  gain1     0  {gain1_code}
Vgain0  gain0     0  {gain0_code}
Vclk    test_clk  0  0
Ven     test_en   0  0

.include logic_block.spice
