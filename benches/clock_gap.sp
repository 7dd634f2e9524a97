* Clock phases, gap and lead at the pins, loaded by the whole converter
.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/stage3.spice
.include ../spice/flash2.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/crest_adc.spice
.param vdd=1.2 vddd=1.2
.options method=gear reltol=1e-3

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
VCM VCMS 0 0.6
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u

* CLOCK
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50

* INPUT
* A steady 0.1 V keeps the comparators away from their thresholds
VINP INPS 0 0.65
VINN INNS 0 0.55
RINP INPS INP 50
RINN INNS INN 50

* CONVERTER
XADC VDD VDDD 0 INP INN VREFP VREFN VCM IBIAS CLK
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDD 0 0 0 0 0 0 0
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L D7H D7L F2 F1 F0 crest_adc

* OUTPUT LOADS
XLO1 LO1 D1H VDDD 0 sg13g2_inv_1
XLO2 LO2 D1L VDDD 0 sg13g2_inv_1
XLO3 LO3 D2H VDDD 0 sg13g2_inv_1
XLO4 LO4 D2L VDDD 0 sg13g2_inv_1
XLO5 LO5 D3H VDDD 0 sg13g2_inv_1
XLO6 LO6 D3L VDDD 0 sg13g2_inv_1
XLO7 LO7 D4H VDDD 0 sg13g2_inv_1
XLO8 LO8 D4L VDDD 0 sg13g2_inv_1
XLO9 LO9 D5H VDDD 0 sg13g2_inv_1
XLO10 LO10 D5L VDDD 0 sg13g2_inv_1
XLO11 LO11 D6H VDDD 0 sg13g2_inv_1
XLO12 LO12 D6L VDDD 0 sg13g2_inv_1
XLO13 LO13 D7H VDDD 0 sg13g2_inv_1
XLO14 LO14 D7L VDDD 0 sg13g2_inv_1
XLO15 LO15 F2 VDDD 0 sg13g2_inv_1
XLO16 LO16 F1 VDDD 0 sg13g2_inv_1
XLO17 LO17 F0 VDDD 0 sg13g2_inv_1

* START
* Slow nodes preset to their running values, as in the ramp
.ic v(xadc.vcmi)=0.549 v(vrefp)=0.8 v(vrefn)=0.4 v(vcm)=0.6
+ v(xadc.xs1.x1.xa.cmc)=0.635 v(xadc.xs1.x1.xa.vbn)=0.635 v(xadc.xs1.x1.xa.rb)=0.635
+ v(xadc.xs1.x1.xa.ap)=0.6 v(xadc.xs1.x1.xa.an)=0.6 v(xadc.r1p)=0.6 v(xadc.r1n)=0.6
+ v(xadc.xs2.x1.xa.cmc)=0.635 v(xadc.xs2.x1.xa.vbn)=0.635 v(xadc.xs2.x1.xa.rb)=0.635
+ v(xadc.xs2.x1.xa.ap)=0.6 v(xadc.xs2.x1.xa.an)=0.6 v(xadc.r2p)=0.6 v(xadc.r2n)=0.6
+ v(xadc.xs3.x1.xa.cmc)=0.635 v(xadc.xs3.x1.xa.vbn)=0.635 v(xadc.xs3.x1.xa.rb)=0.635
+ v(xadc.xs3.x1.xa.ap)=0.6 v(xadc.xs3.x1.xa.an)=0.6 v(xadc.r3p)=0.6 v(xadc.r3n)=0.6
+ v(xadc.xs4.x1.xa.cmc)=0.635 v(xadc.xs4.x1.xa.vbn)=0.635 v(xadc.xs4.x1.xa.rb)=0.635
+ v(xadc.xs4.x1.xa.ap)=0.6 v(xadc.xs4.x1.xa.an)=0.6 v(xadc.r4p)=0.6 v(xadc.r4n)=0.6
+ v(xadc.xs5.x1.xa.cmc)=0.635 v(xadc.xs5.x1.xa.vbn)=0.635 v(xadc.xs5.x1.xa.rb)=0.635
+ v(xadc.xs5.x1.xa.ap)=0.6 v(xadc.xs5.x1.xa.an)=0.6 v(xadc.r5p)=0.6 v(xadc.r5n)=0.6
+ v(xadc.xs6.x1.xa.cmc)=0.635 v(xadc.xs6.x1.xa.vbn)=0.635 v(xadc.xs6.x1.xa.rb)=0.635
+ v(xadc.xs6.x1.xa.ap)=0.6 v(xadc.xs6.x1.xa.an)=0.6 v(xadc.r6p)=0.6 v(xadc.r6n)=0.6
+ v(xadc.xs7.x1.xa.cmc)=0.635 v(xadc.xs7.x1.xa.vbn)=0.635 v(xadc.xs7.x1.xa.rb)=0.635
+ v(xadc.xs7.x1.xa.ap)=0.6 v(xadc.xs7.x1.xa.an)=0.6 v(xadc.r7p)=0.6 v(xadc.r7n)=0.6

.control
set num_threads=1
save v(vddd) v(xadc.p1) v(xadc.p1e) v(xadc.p2) v(xadc.p2e) v(xadc.lc1) v(xadc.lc2)
tran 100p 56n uic
if time[length(time)-1] < 55.9e-9
  echo clock_gap: transient ended early
  quit 1
end
meas tran vh find v(vddd) at=1n
let half = vh/2
let low = 0.1*vh
let high = 0.9*vh

* The second period is measured: CLK falls at 39.5 ns, where P1 hands over
* to P2, and rises at 52 ns, where P2 hands over to P1.
let down = 39.5e-9
let up = 52e-9
meas tran p1_fall when v(xadc.p1)=half fall=1 from=$&down
meas tran p1e_fall when v(xadc.p1e)=half fall=1 from=$&down
meas tran p2_rise when v(xadc.p2)=half rise=1 from=$&down
meas tran p2e_rise when v(xadc.p2e)=half rise=1 from=$&down
meas tran lc1_rise when v(xadc.lc1)=half rise=1 from=$&down
meas tran p2_fall when v(xadc.p2)=half fall=1 from=$&up
meas tran p2e_fall when v(xadc.p2e)=half fall=1 from=$&up
meas tran p1_rise when v(xadc.p1)=half rise=1 from=$&up
meas tran p1e_rise when v(xadc.p1e)=half rise=1 from=$&up
meas tran lc2_rise when v(xadc.lc2)=half rise=1 from=$&up

* EDGES, 10 TO 90 PERCENT
meas tran p1_tf trig v(xadc.p1) val=$&high fall=1 targ v(xadc.p1) val=$&low fall=1 from=$&down
meas tran p1e_tf trig v(xadc.p1e) val=$&high fall=1 targ v(xadc.p1e) val=$&low fall=1 from=$&down
meas tran p2_tr trig v(xadc.p2) val=$&low rise=1 targ v(xadc.p2) val=$&high rise=1 from=$&down
meas tran p2e_tr trig v(xadc.p2e) val=$&low rise=1 targ v(xadc.p2e) val=$&high rise=1 from=$&down
meas tran p2_tf trig v(xadc.p2) val=$&high fall=1 targ v(xadc.p2) val=$&low fall=1 from=$&up
meas tran p2e_tf trig v(xadc.p2e) val=$&high fall=1 targ v(xadc.p2e) val=$&low fall=1 from=$&up
meas tran p1_tr trig v(xadc.p1) val=$&low rise=1 targ v(xadc.p1) val=$&high rise=1 from=$&up
meas tran p1e_tr trig v(xadc.p1e) val=$&low rise=1 targ v(xadc.p1e) val=$&high rise=1 from=$&up

* Every event must lie inside its half period, or a measure failed and kept
* an old value.
let start = vector(10)
let start[0] = p1_fall
let start[1] = p1e_fall
let start[2] = p2_rise
let start[3] = p2e_rise
let start[4] = lc1_rise
let start[5] = p2_fall
let start[6] = p2e_fall
let start[7] = p1_rise
let start[8] = p1e_rise
let start[9] = lc2_rise
let base = vector(10)
let base[0] = down
let base[1] = down
let base[2] = down
let base[3] = down
let base[4] = down
let base[5] = up
let base[6] = up
let base[7] = up
let base[8] = up
let base[9] = up
let offset = start - base
if (vecmin(offset) <= 0) | (vecmax(offset) > 4e-9)
  echo clock_gap: an edge was not found near its clock edge
  quit 1
end

let gap12 = (p2_rise - p1_fall)*1e9
let gap21 = (p1_rise - p2_fall)*1e9
let lead1 = (p1_fall - p1e_fall)*1e9
let lead2 = (p2_fall - p2e_fall)*1e9
let latch1 = (lc1_rise - p1e_fall)*1e9
let latch2 = (lc2_rise - p2e_fall)*1e9
let edges = vector(8)
let edges[0] = p1_tf
let edges[1] = p1e_tf
let edges[2] = p2_tr
let edges[3] = p2e_tr
let edges[4] = p2_tf
let edges[5] = p2e_tf
let edges[6] = p1_tr
let edges[7] = p1e_tr
let edge = vecmax(edges)*1e9
echo "gap_p1_p2_ns = $&gap12"
echo "gap_p2_p1_ns = $&gap21"
echo "lead_p1_ns = $&lead1"
echo "lead_p2_ns = $&lead2"
echo "edge_ns = $&edge"
echo "latch_lc1_ns = $&latch1"
echo "latch_lc2_ns = $&latch2"

* BOTH DIRECTIONS UNDER ONE NAME
echo "gap_ns = $&gap12"
echo "gap_ns = $&gap21"
echo "latch_ns = $&latch1"
echo "latch_ns = $&latch2"
rusage cputime
.endc
.end
