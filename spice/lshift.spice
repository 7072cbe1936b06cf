* ============================================================================
* lshift.spice -- dvdd to avdd cross-coupled level shifter
* ============================================================================

.subckt apuchop_lshift in inb out outb dvdd avdd vss

* ----------------------------------------------------------------------------
* Input pair and keepers
* ----------------------------------------------------------------------------
xn_a      na   in   vss  vss  sg13_hv_nmos w=12u  l=0.45u ng=3   $ wide: 1.08 V gate must beat the keeper at ss, -40 C, 3.6 V
xn_b      nb   inb  vss  vss  sg13_hv_nmos w=12u  l=0.45u ng=3   $ matched to xn_a
xp_keep_a na   nb   avdd avdd sg13_hv_pmos w=1u   l=3u    ng=1   $ long and weak, only holds the high side
xp_keep_b nb   na   avdd avdd sg13_hv_pmos w=1u   l=3u    ng=1   $ matched to xp_keep_a

* ----------------------------------------------------------------------------
* Pull-up assist
* ----------------------------------------------------------------------------
* Each rising node gets a strong pull-up that its own delayed copy cuts off
* once the node is high. The input nMOS then fight the weak keeper alone, and
* the rising edge is about as fast as the falling one, so the output duty holds.
xp_set_a  sa   nb   avdd avdd sg13_hv_pmos w=6u   l=0.4u  ng=1   $ turns on as the opposite node falls
xp_cut_a  na   outb sa   avdd sg13_hv_pmos w=6u   l=0.4u  ng=1   $ off once na is high
xp_set_b  sb   na   avdd avdd sg13_hv_pmos w=6u   l=0.4u  ng=1   $ matched to xp_set_a
xp_cut_b  nb   out  sb   avdd sg13_hv_pmos w=6u   l=0.4u  ng=1   $ matched to xp_cut_a

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* out is taken from nb and outb from na. The assisted rise of one node then
* offsets the inb inverter delay of the other, which keeps the duty.
xn_ma     ma   na   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp_ma     ma   na   avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
xn_mb     mb   nb   vss  vss  sg13_hv_nmos w=1u   l=0.45u ng=1
xp_mb     mb   nb   avdd avdd sg13_hv_pmos w=2u   l=0.4u  ng=1
xn_out    out  mb   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1   $ drives the next stage only
xp_out    out  mb   avdd avdd sg13_hv_pmos w=4u   l=0.4u  ng=1   $ twice the nMOS for equal edges
xn_outb   outb ma   vss  vss  sg13_hv_nmos w=2u   l=0.45u ng=1
xp_outb   outb ma   avdd avdd sg13_hv_pmos w=4u   l=0.4u  ng=1

.ends apuchop_lshift
