* ladder taps, calibration levels and flash shifts with CAL_EN toggling

.lib cornerMOSlv.lib mos_tt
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
* P1 and P2 are high for 11.9 ns with 0.6 ns gaps. LCLK follows P1, so
* every input change is registered at the next P1 rise.
VP1 p1s 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 11.8n 25n)
RP1 p1s p1r 50
XBP1 p1 p1r vdd 0 sg13g2_buf_4
VP2 p2s 0 pulse(0 {vdd} 12.8n 0.1n 0.1n 11.8n 25n)
RP2 p2s p2r 50
XBP2 p2 p2r vdd 0 sg13g2_buf_4
VLCLK lclks 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 11.8n 25n)
RLCLK lclks lclkr 50
XBLCLK lclk lclkr vdd 0 sg13g2_buf_4

* CALIBRATION CONTROLS
* Changes fall in P2, half a cycle before the LCLK edge that registers them.
* After two idle cycles, +15 with shift 3, -1 with shift -4 and +8 with
* shift -1 are each held for one cycle, which is the first use of their
* pumps since power-up, and then once more; two idle cycles end the run.
VCAL_EN cal_ens 0 pwl(0 0 37.5n 0 37.6n {vdd} 187.5n {vdd} 187.6n 0)
RCAL_EN cal_ens cal_en 50
VLEV0 lev0s 0 pwl(0 0)
RLEV0 lev0s lev0 50
VLEV1 lev1s 0 pwl(0 0 87.5n 0 87.6n {vdd} 112.5n {vdd} 112.6n 0 162.5n 0 162.6n {vdd})
RLEV1 lev1s lev1 50
VLEV2 lev2s 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0 112.5n 0 112.6n {vdd} 137.5n {vdd} 137.6n 0)
RLEV2 lev2s lev2 50
VLEVS levss 0 pwl(0 0 62.5n 0 62.6n {vdd} 87.5n {vdd} 87.6n 0 137.5n 0 137.6n {vdd} 162.5n {vdd} 162.6n 0)
RLEVS levss levs 50
VSH0 sh0s 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 137.5n {vdd} 137.6n 0 162.5n 0 162.6n {vdd})
RSH0 sh0s sh0 50
VSH1 sh1s 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 137.5n {vdd} 137.6n 0 162.5n 0 162.6n {vdd})
RSH1 sh1s sh1 50
VSH2 sh2s 0 pwl(0 0 62.5n 0 62.6n {vdd} 112.5n {vdd} 112.6n 0 137.5n 0 137.6n {vdd})
RSH2 sh2s sh2 50

* LADDER
X1 vdd 0 vrefp vrefn p1 p2 lclk cal_en lev0 lev1 lev2 levs sh0 sh1 sh2
+ t20 t12 t16 t24 t08 vcalp vcaln fhp fhn fmp fmn flp fln ladder

* LOADS
* Each side has a 1 pF capacitor that samples VCAL in P1 and one that
* samples it in P2, each through a bootsw that runs only during
* calibration, as the calibration multiplexers would. In the other phase an
* ideal switch resets the capacitor to VCM, so every phase draws fresh
* charge. The P1 loads are gated by the CAL_EN input and the P2 loads by
* a copy of the ladder's register, because each of these changes while its
* phase is low.
XQL qen lclk cal_en vdd vdd 0 sg13g2_dfrbpq_1
XGL1 lk1 p1 cal_en vdd 0 sg13g2_and2_1
XGL2 lk2 p2 qen vdd 0 sg13g2_and2_1
.model reset sw vt=0.6 vh=0.1 ron=100 roff=1e12
XSP1 vdd 0 lk1 vcalp lp1 gp1 bootsw wsw=10u cboot=22u
SRP1 lp1 vcm p2 0 reset
CP1 lp1 0 1p
XSP2 vdd 0 lk2 vcalp lp2 gp2 bootsw wsw=10u cboot=22u
SRP2 lp2 vcm p1 0 reset
CP2 lp2 0 1p
XSN1 vdd 0 lk1 vcaln ln1 gn1 bootsw wsw=10u cboot=22u
SRN1 ln1 vcm p2 0 reset
CN1 ln1 0 1p
XSN2 vdd 0 lk2 vcaln ln2 gn2 bootsw wsw=10u cboot=22u
SRN2 ln2 vcm p1 0 reset
CN2 ln2 0 1p

.save v(vcalp) v(vcaln) v(t20) v(t12) v(t16) v(vrefp) v(vrefn) i(vrp)
+ v(fhp) v(fhn) v(fmp) v(fmn) v(flp) v(fln)

.options method=gear reltol=1e-4
.control
set num_threads=1
* The operating point of the idle pumps and latches is ill-posed, so the
* run starts from zero with the supplies already up.
tran 1n 250n uic
if time[length(time)-1] < 249n
  echo ladder_check: transient ended early
  quit 1
end

* Every sample time below lies inside the run, so no measure can fail.

* IDLE TAP VALUES
meas tran r20 find v(t20) at=49.35n
meas tran r12 find v(t12) at=49.35n
meas tran r16 find v(t16) at=49.35n
echo idle taps T20 $&r20 T12 $&r12 T16 $&r16 V

* TAP DISTURBANCE
* Comparators decide at the phase ends, so the taps are read 0.4 ns before
* every phase end from the first calibration cycle to the end of the run.
let step = 0
foreach c 2 3 4 5 6 7 8 9
  foreach half 11.85 24.35
    let t = ($c*25 + $half)*1e-9
    meas tran s20 find v(t20) at=$&t
    meas tran s12 find v(t12) at=$&t
    meas tran s16 find v(t16) at=$&t
    let step = max(step, 1e3*max(abs(s20 - r20), max(abs(s12 - r12), abs(s16 - r16))))
  end
end
foreach half 11.85 24.35
  let t = (8*25 + $half)*1e-9
  meas tran s20 find v(t20) at=$&t
  meas tran s12 find v(t12) at=$&t
  meas tran s16 find v(t16) at=$&t
  let after = 1e3*max(abs(s20 - r20), max(abs(s12 - r12), abs(s16 - r16)))
  echo tap deviation in the first idle phase end $half ns: $&after mV
end
let span = time ge 50n
let peak = 1e3*vecmax(span*max(abs(v(t20) - r20), max(abs(v(t12) - r12), abs(v(t16) - r16))))
echo instantaneous tap excursion between decisions $&peak mV

* CALIBRATION LEVELS AND FLASH SHIFTS
* VCALP - VCALN is read 0.4 ns before the end of every phase while a level
* is registered, against k Vref/16 with Vref taken at the ladder's own
* reference pins. Flash pairs are checked against (16 + 2j), 2j and
* -(16 - 2j) steps of Vref/32. vcal_err_pct covers the second use of each
* level; the first use since power-up is printed apart.
let worst = 0
let flash = 0
let early = 0
let earlyflash = 0
set cycles = ( 2 3 4 5 6 7 )
set levels = ( 15 -1 8 15 -1 8 )
set shifts = ( 3 -4 -1 3 -4 -1 )
set uses = ( 1 1 1 2 2 2 )
let n = 1
while n <= 6
  set i = "$&n"
  foreach half 11.85 24.35
    let t = ($cycles[$i]*25 + $half)*1e-9
    meas tran s_vrefp find v(vrefp) at=$&t
    meas tran s_vrefn find v(vrefn) at=$&t
    meas tran s_vcalp find v(vcalp) at=$&t
    meas tran s_vcaln find v(vcaln) at=$&t
    meas tran s_fhp find v(fhp) at=$&t
    meas tran s_fhn find v(fhn) at=$&t
    meas tran s_fmp find v(fmp) at=$&t
    meas tran s_fmn find v(fmn) at=$&t
    meas tran s_flp find v(flp) at=$&t
    meas tran s_fln find v(fln) at=$&t
    let vref = s_vrefp - s_vrefn
    let target = $levels[$i]*vref/16
    let err = 100*abs(s_vcalp - s_vcaln - target)/abs(target)
    let fe = max(abs(s_fhp - s_fhn - (16 + 2*$shifts[$i])*vref/32), abs(s_fmp - s_fmn - 2*$shifts[$i]*vref/32))
    let fe = 1e3*max(fe, abs(s_flp - s_fln + (16 - 2*$shifts[$i])*vref/32))
    echo level $levels[$i] shift $shifts[$i] use $uses[$i] cycle $cycles[$i] phase end $half ns: error $&err %
    if $uses[$i] = 1
      let early = max(early, err)
      let earlyflash = max(earlyflash, fe)
    else
      let worst = max(worst, err)
      let flash = max(flash, fe)
    end
  end
  let n = n + 1
end
echo first use since power-up: level error $&early %, flash threshold error $&earlyflash mV
echo second use: largest flash threshold error $&flash mV

* REFERENCE CURRENT
meas tran idle_a avg i(vrp) from=25n to=50n
meas tran cal_a avg i(vrp) from=125n to=150n
let idle_ua = -1e6*idle_a
let cal_ua = -1e6*cal_a
echo reference current during the +15 level $&cal_ua uA
echo tap_step_mv = $&step
echo vcal_err_pct = $&worst
echo ladder_ua = $&idle_ua
.endc
.end
