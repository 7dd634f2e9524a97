* Stage-1 residue error at the end of amplification at 50 MS/s
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/bias.spice
.include ../spice/ladder.spice
.include ../spice/clkgen.spice
.param vdd=1.2 vddd=1.2 per=20n
.include stage1_step.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(r1p) v(r1n) v(p2) v(p2e) v(vddd)
tran 100p 230n uic
meas tran vh find v(vddd) at=1n
let half = vh/2
let vd = v(r1p) - v(r1n)

* Conversion 5 runs at full speed and gives the length of amplification up to
* the fall of P2E, where stage 2 samples. Each conversion amplifies from the
* first P2 rise after its clock falls (2 ns + n + 0.5 periods); edges are found
* from these times, not counted, because the start from zero may add an edge.
let per = 20e-9
let fall5 = 2e-9 + 5.5*per
let fall6 = 2e-9 + 6.5*per
let fall8 = 2e-9 + 8.5*per
meas tran start5 when v(p2)=half rise=1 from=$&fall5
meas tran end5 when v(p2e)=half fall=1 from=$&start5
let window = end5 - start5
meas tran start6 when v(p2)=half rise=1 from=$&fall6
meas tran end6 when v(p2e)=half fall=1 from=$&start6
meas tran start8 when v(p2)=half rise=1 from=$&fall8
meas tran end8 when v(p2e)=half fall=1 from=$&start8
let at6 = start6 + window
let at8 = start8 + window
meas tran final6 find vd at=$&end6
meas tran final8 find vd at=$&end8
meas tran early6 find vd at=$&at6
meas tran early8 find vd at=$&at8
let error6 = 100*abs(early6 - final6)/abs(final6)
let error8 = 100*abs(early8 - final8)/abs(final8)
let window_ns = window*1e9
echo "amplify_ns = $&window_ns"
echo "err_pct = $&error6"
echo "err_pct = $&error8"
.endc
.end
