* ============================================================================
* chop_meas.inc -- chop bench averages over whole periods
* ============================================================================
* The deck that includes this sets tz, tper and tlast and applies 0 V until
* tz, then +20 mV and -20 mV, each stepped within the first period of a
* segment of two periods. tz falls on a ph1 start, where the ripple-reduction
* hold changes, so every window below holds one correction. The +20 mV and
* -20 mV windows start one period after tz and tz + 2 tper, once the update
* that took in the step has been made.

bdiff vdiff 0 v=v(outp)-v(outn)
bcm   vcmo  0 v=(v(outp)+v(outn))/2

* ----------------------------------------------------------------------------
* One whole period in each segment
* ----------------------------------------------------------------------------
.meas tran vzero        avg v(vdiff) from={tz-tper}   to={tz}
.meas tran vplus        avg v(vdiff) from={tz+tper}   to={tz+2*tper}
.meas tran vminus       avg v(vdiff) from={tz+3*tper} to={tz+4*tper}
.meas tran vocm_zero_v  avg v(vcmo)  from={tz-tper}   to={tz}
.meas tran vocm_plus_v  avg v(vcmo)  from={tz+tper}   to={tz+2*tper}
.meas tran vocm_minus_v avg v(vcmo)  from={tz+3*tper} to={tz+4*tper}

* ngspice quietly clips an average window at the end of the run, so every
* figure also takes the value at the last instant, which fails on a run cut
* short.
.meas tran vend find v(vdiff) at={tz+4*tper-1n}

* ----------------------------------------------------------------------------
* Gain, offset and the worst common mode
* ----------------------------------------------------------------------------
.meas tran gain      param='(vplus-vminus)/0.04 + 0*vend'
.meas tran offset_uv param='1e6*vzero/gain'

* The segment farthest from 0.85 V, with its sign
.meas tran vocm_v param='0*vend + (abs(vocm_zero_v-0.85) >= abs(vocm_plus_v-0.85)
+ ? (abs(vocm_zero_v-0.85) >= abs(vocm_minus_v-0.85) ? vocm_zero_v : vocm_minus_v)
+ : (abs(vocm_plus_v-0.85) >= abs(vocm_minus_v-0.85) ? vocm_plus_v : vocm_minus_v))'

* ----------------------------------------------------------------------------
* Ripple: largest distance from the zero window's average over the last
* tlast of each half, referred to the input
* ----------------------------------------------------------------------------
.meas tran rip1_max max v(vdiff) from={tz-tper/2-tlast} to={tz-tper/2}
.meas tran rip1_min min v(vdiff) from={tz-tper/2-tlast} to={tz-tper/2}
.meas tran rip2_max max v(vdiff) from={tz-tlast}        to={tz}
.meas tran rip2_min min v(vdiff) from={tz-tlast}        to={tz}
.meas tran rip1 param='rip1_max-vzero >= vzero-rip1_min ? rip1_max-vzero : vzero-rip1_min'
.meas tran rip2 param='rip2_max-vzero >= vzero-rip2_min ? rip2_max-vzero : vzero-rip2_min'
.meas tran ripple_uv param='0*vend + 1e6*(rip1 >= rip2 ? rip1 : rip2)/abs(gain)'

* ----------------------------------------------------------------------------
* Step ripple: the same reading over the +20 mV and -20 mV windows
* ----------------------------------------------------------------------------
.meas tran rip3_max max v(vdiff) from={tz+1.5*tper-tlast} to={tz+1.5*tper}
.meas tran rip3_min min v(vdiff) from={tz+1.5*tper-tlast} to={tz+1.5*tper}
.meas tran rip4_max max v(vdiff) from={tz+2*tper-tlast}   to={tz+2*tper}
.meas tran rip4_min min v(vdiff) from={tz+2*tper-tlast}   to={tz+2*tper}
.meas tran rip5_max max v(vdiff) from={tz+3.5*tper-tlast} to={tz+3.5*tper}
.meas tran rip5_min min v(vdiff) from={tz+3.5*tper-tlast} to={tz+3.5*tper}
.meas tran rip6_max max v(vdiff) from={tz+4*tper-tlast}   to={tz+4*tper}
.meas tran rip6_min min v(vdiff) from={tz+4*tper-tlast}   to={tz+4*tper}
.meas tran rip3 param='rip3_max-vplus >= vplus-rip3_min ? rip3_max-vplus : vplus-rip3_min'
.meas tran rip4 param='rip4_max-vplus >= vplus-rip4_min ? rip4_max-vplus : vplus-rip4_min'
.meas tran rip5 param='rip5_max-vminus >= vminus-rip5_min ? rip5_max-vminus : vminus-rip5_min'
.meas tran rip6 param='rip6_max-vminus >= vminus-rip6_min ? rip6_max-vminus : vminus-rip6_min'
.meas tran rip_plus  param='rip3 >= rip4 ? rip3 : rip4'
.meas tran rip_minus param='rip5 >= rip6 ? rip5 : rip6'
.meas tran step_ripple_uv param='0*vend + 1e6*(rip_plus >= rip_minus ? rip_plus : rip_minus)/abs(gain)'
