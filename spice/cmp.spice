.subckt cmp VDD VSS CLK INP INN REFP REFN OUTP OUTN

* TAIL
XMT TAIL CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4    $ no longer the limit at ss_hot, wider only adds clock load

* INPUT PAIRS
* DN falls faster when INP-INN exceeds REFP-REFN. At the threshold each pair
* is unbalanced by the reference, which weights the mismatch of the higher gate
* by about 1.4, so the four devices are sized alike for about 5.4 mV sigma.
XMIP DN INP TAIL VSS sg13_lv_nmos w=12u l=0.2u ng=4    $ 2.4 um2 for 2.5 mV Vt sigma, W/L 60 keeps 0.6 V inputs fast at ss
XMIN DP INN TAIL VSS sg13_lv_nmos w=12u l=0.2u ng=4
XMRP DP REFP TAIL VSS sg13_lv_nmos w=12u l=0.2u ng=4
XMRN DN REFN TAIL VSS sg13_lv_nmos w=12u l=0.2u ng=4

* CROSS-COUPLED LATCH
* DN and DP have no reset switches. Both end each decision near VSS and
* recharge alike through this pair to about VDD-Vt, which saves 70 ps of
* discharge at ss_hot.
XMLN1 LN LP DN VSS sg13_lv_nmos w=5u l=0.2u    $ input-referred at 0.36 of its Vt, 1 um2 gives 1.4 mV each
XMLN2 LP LN DP VSS sg13_lv_nmos w=5u l=0.2u
XMLP1 LN LP VDD VDD sg13_lv_pmos w=2u l=0.13u    $ input-referred at 0.12 only, minimum length for speed
XMLP2 LP LN VDD VDD sg13_lv_pmos w=2u l=0.13u

* RESET
XMR1 LN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u    $ small to limit clock feedthrough onto LN
XMR2 LP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH
* NAND pair set directly by LN and LP, so the rising output follows the latch
* by one gate. Its load on LN and LP changes a little with the held state,
* which favours the opposite decision next cycle by about 1 mV.
XMSP1 OUTP LN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSP2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u    $ holds the state only
XMSN1 OUTP OUTN SP VSS sg13_lv_nmos w=1u l=0.13u
XMSN2 SP LN VSS VSS sg13_lv_nmos w=1u l=0.13u    $ next to VSS, so its load on LN does not depend on the state
XMSP3 OUTN LP VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSP4 OUTN OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMSN3 OUTN OUTP SN VSS sg13_lv_nmos w=1u l=0.13u
XMSN4 SN LP VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends cmp
