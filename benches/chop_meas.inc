* ============================================================================
* chop_meas.inc -- chop bench averages over whole periods
* ============================================================================
* The deck that includes this sets tseg and tper and applies 0, +20 mV and
* -20 mV, one segment each.

bdiff vdiff 0 v=v(outp)-v(outn)
bcm   vcmo  0 v=(v(outp)+v(outn))/2

* ----------------------------------------------------------------------------
* The last whole period of each segment
* ----------------------------------------------------------------------------
.meas tran vzero        avg v(vdiff) from={tseg-tper}   to={tseg}
.meas tran vplus        avg v(vdiff) from={2*tseg-tper} to={2*tseg}
.meas tran vminus       avg v(vdiff) from={3*tseg-tper} to={3*tseg}
.meas tran vocm_zero_v  avg v(vcmo)  from={tseg-tper}   to={tseg}
.meas tran vocm_plus_v  avg v(vcmo)  from={2*tseg-tper} to={2*tseg}
.meas tran vocm_minus_v avg v(vcmo)  from={3*tseg-tper} to={3*tseg}

* ngspice quietly clips an average window at the end of the run, so every
* figure also takes the value at the last instant, which fails on a run cut
* short.
.meas tran vend find v(vdiff) at={3*tseg-1n}

* ----------------------------------------------------------------------------
* Gain, offset and the worst common mode
* ----------------------------------------------------------------------------
.meas tran gain      param='(vplus-vminus)/0.04 + 0*vend'
.meas tran offset_uv param='1e6*vzero/gain'

* The segment farthest from 0.85 V, with its sign
.meas tran vocm_v param='0*vend + (abs(vocm_zero_v-0.85) >= abs(vocm_plus_v-0.85)
+ ? (abs(vocm_zero_v-0.85) >= abs(vocm_minus_v-0.85) ? vocm_zero_v : vocm_minus_v)
+ : (abs(vocm_plus_v-0.85) >= abs(vocm_minus_v-0.85) ? vocm_plus_v : vocm_minus_v))'
