* ============================================================================
* bias.spice -- beta-multiplier bias with start-up
* ============================================================================

.subckt apuchop_bias en enb avdd vss vbp vbpc vbn vbnc vbnf

* ----------------------------------------------------------------------------
* Core, pMOS mirror
* ----------------------------------------------------------------------------
* The mirror is cascoded and wide-swing connected, so the P unit that makes vbp
* sees the same drain voltage as every consumer.
xpa      pa     vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u ng=1    $ P unit, vbp reference
xpca     vbn    vbpc  pa    avdd  sg13_hv_pmos w=4u l=1u ng=1    $ PC unit, matches consumer cascode
xpb      pb     vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u ng=1    $ P unit, mirror side
xpcb     vbp    vbpc  pb    avdd  sg13_hv_pmos w=4u l=1u ng=1    $ PC unit, wide-swing diode

* ----------------------------------------------------------------------------
* Core, nMOS pair and resistor
* ----------------------------------------------------------------------------
* vbn is taken from the cascode drain, so the N unit below it runs at the
* consumer drain voltage set by vbnc.
xnca     vbn    vbnc  na    vss   sg13_hv_nmos w=2u l=1u ng=1    $ NC unit, matches consumer cascode
xna      na     vbn   vss   vss   sg13_hv_nmos w=2u l=2u ng=1    $ N unit, vbn reference
xnb1     vbp    vbn   nr    vss   sg13_hv_nmos w=2u l=2u ng=1    $ K=4 N units
xnb2     vbp    vbn   nr    vss   sg13_hv_nmos w=2u l=2u ng=1    $ K=4 N units
xnb3     vbp    vbn   nr    vss   sg13_hv_nmos w=2u l=2u ng=1    $ K=4 N units
xnb4     vbp    vbn   nr    vss   sg13_hv_nmos w=2u l=2u ng=1    $ K=4 N units
xrcore   nr     vss   vss   rppd  w=1u l=17.6u b=3                 $ 19.25 kOhm, 10 uA at tt

* ----------------------------------------------------------------------------
* Cascode gate generators
* ----------------------------------------------------------------------------
* Each level is a unit diode over an rppd drop of I*R. I*R of a beta multiplier
* tracks the overdrive of the units over corners, so the drain margins track
* the saturation voltages.
xpgnc    vbnc   vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u ng=1    $ P unit source
xngnc    vbnc   vbnc  snc   vss   sg13_hv_nmos w=2u l=1u ng=1    $ NC unit diode
xrnc     snc    vss   vss   rppd  w=1u l=22.8u b=7                 $ 49.5 kOhm, N unit drain 0.49 V at tt

xngpc    vbpc   vbn   vss   vss   sg13_hv_nmos w=2u l=2u ng=1    $ N unit sink
xpgpc    vbpc   vbpc  spc   avdd  sg13_hv_pmos w=4u l=1u ng=1    $ PC unit diode
xrpc     avdd   spc   vss   rppd  w=1u l=19.24u b=7                $ 42 kOhm, P unit drain avdd-0.42 V at tt

xpgnf    vbnf   vbp   avdd  avdd  sg13_hv_pmos w=4u l=2u ng=1    $ P unit source
xngnf    vbnf   vbnf  snf   vss   sg13_hv_nmos w=6u l=4u ng=1    $ NF unit diode
xrnf     snf    vss   vss   rppd  w=1u l=21.3u b=15                $ 93 kOhm, fold node 0.93 V at tt

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Both pMOS gates are pulled down. With vbp alone, vbpc stays one threshold
* below avdd and the cascoded core never conducts.
xsupull  su     enb   avdd  avdd  sg13_hv_pmos w=1u l=40u ng=1   $ weak pull-up, about 2 uA
xsusense su     vbn   vss   vss   sg13_hv_nmos w=2u l=2u ng=1    $ N unit, overrides the pull-up once vbn is up
xsukick  vbp    su    vss   vss   sg13_hv_nmos w=1u l=1u ng=1    $ pulls vbp low while su is high
xsukickc vbpc   su    vss   vss   sg13_hv_nmos w=1u l=1u ng=1    $ pulls vbpc low while su is high

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
xoffp    vbp    en    avdd  avdd  sg13_hv_pmos w=1u l=0.5u ng=1  $ minimum switch
xoffpc   vbpc   en    avdd  avdd  sg13_hv_pmos w=1u l=0.5u ng=1  $ minimum switch
xoffn    vbn    enb   vss   vss   sg13_hv_nmos w=1u l=0.5u ng=1  $ minimum switch
xoffnc   vbnc   enb   vss   vss   sg13_hv_nmos w=1u l=0.5u ng=1  $ minimum switch
xoffnf   vbnf   enb   vss   vss   sg13_hv_nmos w=1u l=0.5u ng=1  $ minimum switch
xoffsu   su     enb   vss   vss   sg13_hv_nmos w=1u l=0.5u ng=1  $ minimum switch

.ends apuchop_bias
