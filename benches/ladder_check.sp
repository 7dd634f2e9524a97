* ladder taps, calibration levels and flash shifts while the codes change

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.include sg13g2_stdcell.spice
.include ../spice/bootsw.spice
.include ../spice/ladder.spice

* SUPPLY AND REFERENCES
* The 20 pF stand for the decoupling that the top level places on VREFP,
* VREFN and VCM.
VDD vdd 0 {vdd}
VRP vrps 0 0.8
RRP vrps vrefp 10
CRP vrefp 0 20p
VRN vrns 0 0.4
RRN vrns vrefn 10
CRN vrefn 0 20p
VCM vcms 0 0.6
RCM vcms vcm 10
CCM vcm 0 20p

* CLOCKS
* P1 and P2 are high for 11.9 ns with 0.6 ns gaps
VP1 p1s 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 11.8n 25n)
RP1 p1s p1r 50
XBP1 p1 p1r vdd 0 sg13g2_buf_4
VP2 p2s 0 pulse(0 {vdd} 12.8n 0.1n 0.1n 11.8n 25n)
RP2 p2s p2r 50
XBP2 p2 p2r vdd 0 sg13g2_buf_4

* CALIBRATION CODES
* Three idle conversions, then one conversion each of
*   level    +15  -1   +8 -12   +4 | -15   +1   -8  +12   -4
*   B         31  15   24   4   20 |   1   17    8   28   12
*   shift      3  -4   -1   2   -2 |   1    0   -3    3   -4
* and the idle code (16, shift 0) from 337.8 ns to the end. The first five
* change at P1 rises (a stage sampling in P1 takes them), the last five at P2
* rises, so the level before the split is held 37.5 ns.
VLEV4 lev4s 0 pwl(0 {vdd} 100.3n {vdd} 100.4n 0 125.3n 0 125.4n {vdd} 150.3n {vdd} 150.4n 0 175.3n 0 175.4n {vdd}
+ 212.8n {vdd} 212.9n 0 237.8n 0 237.9n {vdd} 262.8n {vdd} 262.9n 0 287.8n 0 287.9n {vdd} 312.8n {vdd} 312.9n 0
+ 337.8n 0 337.9n {vdd})
RLEV4 lev4s lev4 50
VLEV3 lev3s 0 pwl(0 0 75.3n 0 75.4n {vdd} 150.3n {vdd} 150.4n 0 262.8n 0 262.9n {vdd} 337.8n {vdd} 337.9n 0)
RLEV3 lev3s lev3 50
VLEV2 lev2s 0 pwl(0 0 75.3n 0 75.4n {vdd} 125.3n {vdd} 125.4n 0 150.3n 0 150.4n {vdd} 212.8n {vdd} 212.9n 0
+ 287.8n 0 287.9n {vdd} 337.8n {vdd} 337.9n 0)
RLEV2 lev2s lev2 50
VLEV1 lev1s 0 pwl(0 0 75.3n 0 75.4n {vdd} 125.3n {vdd} 125.4n 0)
RLEV1 lev1s lev1 50
VLEV0 lev0s 0 pwl(0 0 75.3n 0 75.4n {vdd} 125.3n {vdd} 125.4n 0 212.8n 0 212.9n {vdd} 262.8n {vdd} 262.9n 0)
RLEV0 lev0s lev0 50
VSH2 sh2s 0 pwl(0 0 100.3n 0 100.4n {vdd} 150.3n {vdd} 150.4n 0 175.3n 0 175.4n {vdd} 212.8n {vdd} 212.9n 0
+ 262.8n 0 262.9n {vdd} 287.8n {vdd} 287.9n 0 312.8n 0 312.9n {vdd} 337.8n {vdd} 337.9n 0)
RSH2 sh2s sh2 50
VSH1 sh1s 0 pwl(0 0 75.3n 0 75.4n {vdd} 100.3n {vdd} 100.4n 0 125.3n 0 125.4n {vdd} 212.8n {vdd} 212.9n 0
+ 287.8n 0 287.9n {vdd} 312.8n {vdd} 312.9n 0)
RSH1 sh1s sh1 50
VSH0 sh0s 0 pwl(0 0 75.3n 0 75.4n {vdd} 100.3n {vdd} 100.4n 0 125.3n 0 125.4n {vdd} 150.3n {vdd} 150.4n 0
+ 212.8n 0 212.9n {vdd} 237.8n {vdd} 237.9n 0 262.8n 0 262.9n {vdd} 312.8n {vdd} 312.9n 0)
RSH0 sh0s sh0 50

* LADDER
X1 vdd 0 vrefp vrefn lev4 lev3 lev2 lev1 lev0 sh2 sh1 sh0
+ t20 t12 t16 t24 t08 vcalp vcaln fhp fhn fmp fmn flp fln ladder

* LOADS
* Each side has a 1 pF capacitor that samples VCAL in P1 and one that
* samples it in P2, each through a bootsw as in the calibration
* multiplexers. In the other phase an ideal switch resets the capacitor to
* VCM, so every phase draws fresh charge. The loads run through the whole
* run; at the idle code VCAL sits at VCM and they draw next to nothing.
.model reset sw vt=0.6 vh=0.1 ron=100 roff=1e12
XSP1 vdd 0 p1 vcalp lp1 gp1 bootsw wsw=10u cboot=22u
SRP1 lp1 vcm p2 0 reset
CP1 lp1 0 1p
XSP2 vdd 0 p2 vcalp lp2 gp2 bootsw wsw=10u cboot=22u
SRP2 lp2 vcm p1 0 reset
CP2 lp2 0 1p
XSN1 vdd 0 p1 vcaln ln1 gn1 bootsw wsw=10u cboot=22u
SRN1 ln1 vcm p2 0 reset
CN1 ln1 0 1p
XSN2 vdd 0 p2 vcaln ln2 gn2 bootsw wsw=10u cboot=22u
SRN2 ln2 vcm p1 0 reset
CN2 ln2 0 1p

.save v(vcalp) v(vcaln) v(t20) v(t12) v(t16) v(vrefp) v(vrefn) i(vrp)
+ v(fhp) v(fhn) v(fmp) v(fmn) v(flp) v(fln)

.options method=gear reltol=1e-4
.control
set num_threads=1
* Start from the operating point. From zero the tap filters need well over
* 100 ns to settle to microvolts, and an idle reading taken sooner counts the
* start-up as tap movement.
tran 0.1n 400n
if time[length(time)-1] lt 399.9n
  echo ladder_check: transient ended early
  quit 1
end

* A failed meas keeps the value of the one before, so every result is
* cleared to a sentinel first and checked after.
let missed = 0

* IDLE VALUES
* read at the last decision before the first code change
let t = 74.35e-9
foreach name r20 r12 r16 rrefp rrefn
  let $name = 1e30
end
meas tran r20 find v(t20) at=$&t
meas tran r12 find v(t12) at=$&t
meas tran r16 find v(t16) at=$&t
meas tran rrefp find v(vrefp) at=$&t
meas tran rrefn find v(vrefn) at=$&t
let missed = missed + (r20 gt 1e29) + (r12 gt 1e29) + (r16 gt 1e29) + (rrefp gt 1e29) + (rrefn gt 1e29)
let rvref = rrefp - rrefn
echo idle taps T20 $&r20 T12 $&r12 T16 $&r16 V, VREFP - VREFN $&rvref V

* TAP AND REFERENCE MOVES
* Comparators decide at the phase ends, so the taps are read 0.4 ns before
* every phase end from the first calibration code to the end of the run.
let step = 0
let after = 0
let vrefmove = 0
foreach c 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach half 11.85 24.35
    let t = ($c*25 + $half)*1e-9
    foreach name s20 s12 s16 srefp srefn
      let $name = 1e30
    end
    meas tran s20 find v(t20) at=$&t
    meas tran s12 find v(t12) at=$&t
    meas tran s16 find v(t16) at=$&t
    meas tran srefp find v(vrefp) at=$&t
    meas tran srefn find v(vrefn) at=$&t
    let missed = missed + (s20 gt 1e29) + (s12 gt 1e29) + (s16 gt 1e29) + (srefp gt 1e29) + (srefn gt 1e29)
    let move = 1e3*max(abs(s20 - r20), max(abs(s12 - r12), abs(s16 - r16)))
    let dvref = 1e3*(srefp - srefn - rvref)
    echo decision $&t s: tap move $&move mV, VREFP - VREFN move $&dvref mV
    let step = max(step, move)
    let vrefmove = max(vrefmove, abs(dvref))
    if t gt 337.8e-9
      let after = max(after, move)
    end
  end
end
echo largest tap move after calibration ends $&after mV
let span = time ge 75n
let peak = 1e3*vecmax(span*max(abs(v(t20) - r20), max(abs(v(t12) - r12), abs(v(t16) - r16))))
echo instantaneous tap excursion between decisions $&peak mV

* CALIBRATION LEVELS AND FLASH SHIFTS
* VCALP - VCALN is read at the end of the sampling phase of the load that
* takes it, against (B - 16) Vref/16 with Vref at the ladder's own pins, and
* again at the end of the next phase as its settled value. Flash pairs are
* checked against (16 + 2j), 2j and -(16 - 2j) steps of Vref/32.
let worst = 0
let settle = 0
let flash = 0
set takes = ( 86.85 111.85 136.85 161.85 186.85 224.35 249.35 274.35 299.35 324.35 )
set levels = ( 15 -1 8 -12 4 -15 1 -8 12 -4 )
set shifts = ( 3 -4 -1 2 -2 1 0 -3 3 -4 )
let n = 1
while n le 10
  set i = "$&n"
  let t = $takes[$i]*1e-9
  let tlate = t + 12.5e-9
  foreach name s_vrefp s_vrefn s_vcalp s_vcaln s_latep s_laten s_fhp s_fhn s_fmp s_fmn s_flp s_fln
    let $name = 1e30
  end
  meas tran s_vrefp find v(vrefp) at=$&t
  meas tran s_vrefn find v(vrefn) at=$&t
  meas tran s_vcalp find v(vcalp) at=$&t
  meas tran s_vcaln find v(vcaln) at=$&t
  meas tran s_latep find v(vcalp) at=$&tlate
  meas tran s_laten find v(vcaln) at=$&tlate
  meas tran s_fhp find v(fhp) at=$&t
  meas tran s_fhn find v(fhn) at=$&t
  meas tran s_fmp find v(fmp) at=$&t
  meas tran s_fmn find v(fmn) at=$&t
  meas tran s_flp find v(flp) at=$&t
  meas tran s_fln find v(fln) at=$&t
  let missed = missed + (s_vrefp gt 1e29) + (s_vrefn gt 1e29) + (s_vcalp gt 1e29) + (s_vcaln gt 1e29) + (s_latep gt 1e29) + (s_laten gt 1e29)
  let missed = missed + (s_fhp gt 1e29) + (s_fhn gt 1e29) + (s_fmp gt 1e29) + (s_fmn gt 1e29) + (s_flp gt 1e29) + (s_fln gt 1e29)
  let vref = s_vrefp - s_vrefn
  let vcal = s_vcalp - s_vcaln
  let target = $levels[$i]*vref/16
  let err = 100*(vcal - target)/abs(target)
  let late = 100*abs(vcal - s_latep + s_laten)/abs(target)
  let fe = max(abs(s_fhp - s_fhn - (16 + 2*$shifts[$i])*vref/32), abs(s_fmp - s_fmn - 2*$shifts[$i]*vref/32))
  let fe = 1e3*max(fe, abs(s_flp - s_fln + (16 - 2*$shifts[$i])*vref/32))
  echo level $levels[$i] shift $shifts[$i] at $takes[$i] ns: VCAL $&vcal V, error $&err %, unsettled $&late %, flash error $&fe mV
  let worst = max(worst, abs(err))
  let settle = max(settle, late)
  let flash = max(flash, fe)
  let n = n + 1
end
echo largest level change after the sampling phase $&settle %
echo largest flash threshold error $&flash mV

* REFERENCE CURRENT
* averaged over the last idle conversion before the codes start
let idle_a = 1e30
let cal_a = 1e30
meas tran idle_a avg i(vrp) from=50n to=75n
meas tran cal_a avg i(vrp) from=75n to=125n
let missed = missed + (idle_a gt 1e29) + (cal_a gt 1e29)
let idle_ua = -1e6*idle_a
let cal_ua = -1e6*cal_a
echo reference current during +15 and -1 $&cal_ua uA

if missed gt 0
  echo ladder_check: $&missed measures found no value
  quit 1
end
echo tap_step_mv = $&step
echo vcal_err_pct = $&worst
echo vcal_settle_pct = $&settle
echo flash_err_mv = $&flash
echo vref_move_mv = $&vrefmove
echo ladder_ua = $&idle_ua
rusage time
.endc
.end
