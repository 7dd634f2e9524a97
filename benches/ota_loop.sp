ota_loop: loop gain of the three residue amplifiers in their amplify phase

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

.include sg13g2_stdcell.spice
.include ../spice/ota.spice
.include ../spice/bias.spice

.options method=gear reltol=1e-4 rshunt=1e12

* The shunts and node sets are for the operating point alone. The bootstrap
* capacitors of the switches that are on float at DC, and without them Newton
* fails at some corners.
.nodeset v(op1)=0.6 v(on1)=0.6 v(op2)=0.6 v(on2)=0.6 v(op3)=0.6 v(on3)=0.6
.nodeset v(y1p)=0.6 v(y1n)=0.6 v(y2p)=0.6 v(y2n)=0.6 v(y3p)=0.6 v(y3n)=0.6

* AMPLIFY-PHASE NETWORK OF ONE TOP PLATE
* Cs goes to the reference and Cf to the opposite output, each through an on
* switch whose gate is held at its bootstrapped level. The open top-plate
* switch adds its junction. The inductor sets the top plate's DC level at
* VCMI, as the top-plate switch does in the sampling phase, and is open for AC.
.subckt amp_network TOP OUT VREF VCMI BOOST VSS scale=1
XCS TOP BS cap_cmim w={18.97u*sqrt(scale)} l={18.97u*sqrt(scale)}
XSS BS BOOST VREF VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XCF TOP BF cap_cmim w={17.89u*sqrt(scale)} l={17.89u*sqrt(scale)}
XSF BF BOOST OUT VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XST TOP VSS VCMI VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
LDC TOP VCMI 1G
.ends amp_network

* LOAD ON ONE OUTPUT
* Next stage's Cs and Cf through its input switch, two comparator inputs and
* the estimated wire, all scaled with the stage
.subckt next_load OUT VCMI BOOST VSS scale=1
XSN OUT BOOST NEXT VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XCN VCMI NEXT cap_cmim w={18.44u*sqrt(scale)} l={18.44u*sqrt(scale)}
XCC1 OUT VSS cap_cmim w={3.65u*sqrt(scale)} l={3.65u*sqrt(scale)}
XCC2 OUT VSS cap_cmim w={3.65u*sqrt(scale)} l={3.65u*sqrt(scale)}
XCW OUT VSS cap_cmim w={3.65u*sqrt(scale)} l={3.65u*sqrt(scale)}
.ends next_load

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcm_source 0 0.6
RVCM vcm_source vcm 10
XCVCM vcm 0 cap_cmim w=115u l=115u
IBIAS 0 ibias 20u

* BIAS
* The four 5 uA outputs together feed the transconductance copy of stage 1
XBIAS vdd 0 ibias vcmi ib1 ib2 ib3 ibg ibg ibg ibg 0 0 vcm gidle1 gidle2 bias

* SWITCH GATES
* Held in the amplify phase: the CMFB gates GA at their boosted level and GS
* low, as the bias block's bootstraps give them; its own bootstraps idle
VBOOST boost 0 {0.6+0.9*vdd}

* AMPLIFIERS
* Each output is broken at the OTA pin for Middlebrook's double injection: Vz
* for the voltage run, Iz for the current run, both in differential mode. The
* input pair's Cgd closes a local loop that no outside break can cut, so the
* loop gain reads below beta times A at low frequency and its phase stays
* above -90 degrees. The common-mode loop is switched-capacitor and has
* no small-signal form, so a DC servo through 1 GH holds the output common
* mode at VCM, as the refresh does.
XOTA1 vdd 0 tp1p tp1n op1 on1 vcm ib1 boost 0 ota scale=1
XOTA2 vdd 0 tp2p tp2n op2 on2 vcm ib2 boost 0 ota scale=0.5
XOTA3 vdd 0 tp3p tp3n op3 on3 vcm ib3 boost 0 ota scale=0.25

VZ1P y1p op1 DC 0 AC 1
VZ1N y1n on1 DC 0 AC 1 180
IZ1P 0 y1p DC 0 AC 0
IZ1N 0 y1n DC 0 AC 0 180
VZ2P y2p op2 DC 0 AC 1
VZ2N y2n on2 DC 0 AC 1 180
IZ2P 0 y2p DC 0 AC 0
IZ2N 0 y2n DC 0 AC 0 180
VZ3P y3p op3 DC 0 AC 1
VZ3N y3n on3 DC 0 AC 1 180
IZ3P 0 y3p DC 0 AC 0
IZ3N 0 y3n DC 0 AC 0 180

XA1P tp1p y1n vcm vcmi boost 0 amp_network scale=1
XA1N tp1n y1p vcm vcmi boost 0 amp_network scale=1
XA2P tp2p y2n vcm vcmi boost 0 amp_network scale=0.5
XA2N tp2n y2p vcm vcmi boost 0 amp_network scale=0.5
XA3P tp3p y3n vcm vcmi boost 0 amp_network scale=0.25
XA3N tp3n y3p vcm vcmi boost 0 amp_network scale=0.25

XL1P y1p vcmi boost 0 next_load scale=1
XL1N y1n vcmi boost 0 next_load scale=1
XL2P y2p vcmi boost 0 next_load scale=0.5
XL2N y2n vcmi boost 0 next_load scale=0.5
XL3P y3p vcmi boost 0 next_load scale=0.25
XL3N y3n vcmi boost 0 next_load scale=0.25

* TRANSCONDUCTANCE
* A copy of the stage-1 OTA with both outputs held at VCM by sources that
* read the output current. Its loads are held at VBN through 1 GH. The figure
* is the half-circuit gm, difference of output currents over differential
* input, which is one input device's gm.
XOTAG vdd 0 tgp tgn ogp ogn vcm ibg boost 0 ota scale=1
VTGP tgp vcmi DC 0 AC 0.5
VTGN tgn vcmi DC 0 AC 0.5 180
VOGP ogp og 0
VOGN ogn og 0
VOG og 0 0.6
LG xotag.vbn xotag.cmc 1G

BS1 s1 0 V='v(xota1.vbn)+10*((v(op1)+v(on1))/2-v(vcm))'
LS1 s1 xota1.cmc 1G
BS2 s2 0 V='v(xota2.vbn)+10*((v(op2)+v(on2))/2-v(vcm))'
LS2 s2 xota2.cmc 1G
BS3 s3 0 V='v(xota3.vbn)+10*((v(op3)+v(on3))/2-v(vcm))'
LS3 s3 xota3.cmc 1G

.control
set num_threads=1

* OPERATING POINT
* Plots change with each analysis, so figures are carried over as variables
op
let cmerror = abs((v(op1)+v(on1))/2-v(vcm))
let cmerror = max(cmerror, abs((v(op2)+v(on2))/2-v(vcm)))
let cmerror = max(cmerror, abs((v(op3)+v(on3))/2-v(vcm)))
* A check whose expression cannot be evaluated counts as false, so each one
* sets a flag on success
let found = 0
if cmerror < 0.005
  let found = 1
end
if found = 0
  echo "error: no operating point with the output common mode at VCM"
  quit 1
end

* VOLTAGE RUN, THEN CURRENT RUN
ac dec 20 10k 10g
let gmsweep = abs(i(vogp)-i(vogn))*1000
let gm = gmsweep[0]
set gm = "$&gm"
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @vz3p[acmag] = 0
alter @vz3n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
alter @iz3p[acmag] = 1
alter @iz3n[acmag] = 1
ac dec 20 10k 10g

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2) from the two runs
let gm = $gm
let found = 0
if gm > 0
  let found = 1
end
if found = 0
  echo "error: no transconductance from the stage-1 copy"
  quit 1
end
let scales = vector(3)
let scales[0] = 1
let scales[1] = 0.5
let scales[2] = 0.25
let k = 1
while k <= 3
  let tv = -(ac1.v(op{$&k})-ac1.v(on{$&k}))/(ac1.v(y{$&k}p)-ac1.v(y{$&k}n))
  let iab = -(ac2.i(vz{$&k}p)-ac2.i(vz{$&k}n))/2
  let ti = -iab/(iab+1)
  let loop = (tv*ti-1)/(tv+ti+2)
  let loopdb = db(loop)
  let loopphase = 180/pi*cph(loop)
  let ota = (ac1.v(op{$&k})-ac1.v(on{$&k}))/(ac1.v(tp{$&k}p)-ac1.v(tp{$&k}n))
  let gaindb = db(ota)
  let ugf = -1
  let phase = 1000
  meas ac ugf WHEN loopdb=0 FALL=1
  if ugf > 0
    meas ac phase FIND loopphase AT=$&ugf
  end
  let scale = scales[k-1]
  let found = 0
  if ugf > 0 & phase < 999 & loopdb[0] > 0
    let found = 1
  end
  if found = 0
    echo "error: no unity-gain crossing for the OTA at scale $&scale"
    quit 1
  end
  let pm = 180 + phase
  let ugfmhz = ugf/1e6
  let gain = gaindb[0]
  echo "ota scale $&scale"
  echo "gain_db = $&gain"
  echo "ugf_mhz = $&ugfmhz"
  echo "pm_deg = $&pm"
  if k = 1
    echo "gm_ms = $&gm"
  end
  let k = k + 1
end
quit 0
.endc

.end
