* ============================================================================
* apuchop.spice -- apuchop top, analog blocks and sequencer
* ============================================================================

.subckt apuchop avdd dvdd vss inp inn outp outn vcm clk pd ready

xseq  clk pd bias_en chop_en chop_clk out_rst ready dvdd vss apuchop_seq
xana  avdd dvdd vss inp inn outp outn vcm chop_clk chop_en bias_en out_rst
+ apuchop_analog

.ends apuchop
