apuchop polarity -- feedback sign with both choppers held
* ============================================================================
* polarity.sp -- feedback sign with both choppers held
* ============================================================================
* With R2 returned to the wrong side the loop latches to a rail, and with one
* stage turned round the output reads -20 times the input.
.include spice/core.spice
.include spice/analog.spice
.include benches/rig.inc

.param vicm=1.1

vclk clks 0 dc {dvdd}
vip  ip0 0 {vicm+0.01}
vin  in0 0 {vicm-0.01}

.control
optran 0 0 0 2n 10u 5u
op
let vout_straight_v = v(outp) - v(outn)
echo "vout_straight_v = $&vout_straight_v"
alter vclk 0
op
let vout_crossed_v = v(outp) - v(outn)
echo "vout_crossed_v = $&vout_crossed_v"
.endc
.end
