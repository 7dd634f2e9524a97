* Stage-1 residue settling at 40 MS/s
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
.param vdd=1.2 vddd=1.2 per=25n
.include stage1_step.inc
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(r1p) v(r1n) v(p2) v(p2e) v(vddd)
tran 100p 280n uic
meas tran vh find v(vddd) at=1n
let half = vh/2
let vd = v(r1p) - v(r1n)

* The stretched conversions 6 and 8 amplify from the first P2 rise after their
* clock falls (2 ns + 6.5 and 8.5 periods) to the next fall of P2E. Edges are
* found from these times, not counted, because the start from zero may add
* an edge.
let per = 25e-9
let fall6 = 2e-9 + 6.5*per
let fall8 = 2e-9 + 8.5*per
meas tran start6 when v(p2)=half rise=1 from=$&fall6
meas tran end6 when v(p2e)=half fall=1 from=$&start6
meas tran start8 when v(p2)=half rise=1 from=$&fall8
meas tran end8 when v(p2e)=half fall=1 from=$&start8
meas tran final6 find vd at=$&end6
meas tran final8 find vd at=$&end8
let error6 = abs(vd - final6)/abs(final6)
let error8 = abs(vd - final8)/abs(final8)
meas tran last6 when error6=1e-3 cross=last from=$&start6 to=$&end6
meas tran last8 when error8=1e-3 cross=last from=$&start8 to=$&end8
let settle6 = (last6 - start6)*1e9
let settle8 = (last8 - start8)*1e9
echo "residue_plus_v = $&final6"
echo "residue_minus_v = $&final8"
echo "t_settle_ns = $&settle6"
echo "t_settle_ns = $&settle8"
.endc
.end
