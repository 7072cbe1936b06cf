* ============================================================================
* core.spice -- drawn core, input chopper and first stage
* ============================================================================

.subckt apuchop_core avdd vss sump sumn o1p o1n ph1 ph1b ph2 ph2b c1 c1b c2 c2b
+ cmc vbp vbpc vbnc vbnf ia ib

xch1 sump sumn gp gn ph1 ph1b ph2 ph2b avdd vss apuchop_chop_in
xst1 gp gn o1p o1n c1 c1b c2 c2b cmc vbp vbpc vbnc vbnf ia ib avdd vss
+ apuchop_stage1

.ends apuchop_core
