ota_swing: residue linearity of the stage-1 OTA in its amplify configuration

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.param vic=0.6           $ sampled input common mode, the bench's 0.6 V at stage 1
.param swing=0.6         $ differential drive on Cs at each end of the ramp
.param tamp=60n          $ start of the amplify phase
.param tramp=4u          $ length of the ramp

.include ../spice/ota.spice
.include ../spice/bias.spice

.options method=gear reltol=1e-4 rshunt=1e12

* ONE TOP PLATE
* The flip-around MDAC at scale 1: Cs and Cf sample VIC with the top plate at
* VCMI, then Cs takes the drive and Cf the opposite output. The drive stands
* for the sub-DAC levels and moves slowly, so the residue passes through
* every level of the range at the charge that a real sample leaves.
.subckt swing_network TOP OUT DRIVE VIC VCMI PS PA VSS
XCS TOP BS cap_cmim w=18.97u l=18.97u
XCF TOP BF cap_cmim w=17.89u l=17.89u
XSSI BS PS VIC VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSFI BF PS VIC VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSS BS PA DRIVE VSS sg13_lv_nmos w=10u l=0.13u ng=2
XSF BF PA OUT VSS sg13_lv_nmos w=10u l=0.13u ng=2
XST TOP PS VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends swing_network

* LOAD ON ONE OUTPUT
* As in ota_loop: the next stage's Cs and Cf through its input switch, two
* comparator inputs and the estimated wire
.subckt next_load OUT VCMI BOOST VSS
XSN OUT BOOST NEXT VSS sg13_lv_nmos w=10u l=0.13u ng=2
XCN VCMI NEXT cap_cmim w=18.44u l=18.44u
XCC1 OUT VSS cap_cmim w=3.65u l=3.65u
XCC2 OUT VSS cap_cmim w=3.65u l=3.65u
XCW OUT VSS cap_cmim w=3.65u l=3.65u
.ends next_load

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcm_source 0 0.6
RVCM vcm_source vcm 10
XCVCM vcm 0 cap_cmim w=115u l=115u
IBIAS 0 ibias 20u
VIC vic 0 {vic}

* BIAS
XBIAS vdd 0 ibias vcmi ib1 ibx ibx ibx ibx ibx ibx 0 0 vcm gidle1 gidle2 bias
VIBX ibx vdd 0

* SWITCH GATES
* The sampling switches close before the amplify switches, with a 1 ns gap.
* The gates sit at the boosted level of the CMFB gates.
VBOOST boost 0 {0.6+0.9*vdd}
VPS ps 0 pwl(0 {0.6+0.9*vdd} {tamp-2n} {0.6+0.9*vdd} {tamp-1.9n} 0)
VPA pa 0 pwl(0 0 {tamp-0.9n} 0 {tamp-0.8n} {0.6+0.9*vdd})

* DRIVE
* Differential about the references' common mode. It steps to -swing when the
* amplify phase starts, holds 200 ns and ramps to +swing.
VDP drivep 0 pwl(0 {vic} {tamp-1n} {vic} {tamp} {0.6-swing/2} {tamp+200n} {0.6-swing/2}
+ {tamp+200n+tramp} {0.6+swing/2})
VDN driven 0 pwl(0 {vic} {tamp-1n} {vic} {tamp} {0.6+swing/2} {tamp+200n} {0.6+swing/2}
+ {tamp+200n+tramp} {0.6-swing/2})

* AMPLIFIER
* GA high and GS low hold the CMFB in its amplify state. A servo sets CMC
* for an output common mode at VCM in the operating point, with the inputs
* at VCMI as in the idle phase that the CMFB regulates, and lets go when the
* sampling phase ends. CMC then floats on its capacitors as while a real
* stage amplifies, and the output common mode moves with the top plates.
XOTA vdd 0 tpp tpn outp outn vcm ib1 boost 0 ota scale=1
XNP tpp outn drivep vic vcmi ps pa 0 swing_network
XNN tpn outp driven vic vcmi ps pa 0 swing_network
XLP outp vcmi boost 0 next_load
XLN outn vcmi boost 0 next_load
BSV sv 0 V='v(xota.vbn)+10*((v(outp)+v(outn))/2-v(vcm))'
SSV sv svs ps 0 hold
RSV svs xota.cmc 100k
.model hold sw vt=0.8 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
save outp outn tpp tpn drivep driven vcm xota.tail
tran 1n 4.28u
let vo = (v(outp)-v(outn))/2
let vi = v(tpp)-v(tpn)
let vd = v(drivep)-v(driven)
let cm = (v(outp)+v(outn))/2
let vsdp = v(xota.tail)-v(outn)
let vsdn = v(xota.tail)-v(outp)

* Residue points are looked for on the ramp alone
let tamp = 60e-9
let ton = tamp + 250e-9
let found = 1

* STRAIGHT LINE
* Through the two points 20 mV per side either side of zero
let lo = 1e30
let hi = 1e30
meas tran tlo when vo=-0.02 rise=1 from=$&ton
meas tran thi when vo=0.02 rise=1 from=$&ton
meas tran dlo find vd at=$&tlo
meas tran dhi find vd at=$&thi
if tlo < ton | thi < ton
  let found = 0
end
let slope = 0.04/(dhi-dlo)
let ocm = -1
meas tran ocm find v(vcm) at=$&thi
echo "closed-loop gain at zero $&slope, VCM $&ocm V"

* POINTS
* At each output level per side: the residue's deviation from the line, the
* OTA's incremental gain over 20 mV of output, the output common mode and the
* input pair's smaller source-drain voltage
foreach x -0.21 -0.164 0 0.164 0.21
  let xa = $x - 0.01
  let xb = $x + 0.01
  let ta = -1
  let tb = -1
  let tx = -1
  meas tran ta when vo=$&xa rise=1 from=$&ton
  meas tran tb when vo=$&xb rise=1 from=$&ton
  meas tran tx when vo=$x rise=1 from=$&ton
  if ta < ton | tb < ton | tx < ton
    let found = 0
    echo "error: the residue did not reach $x V per side"
  else
    meas tran via find vi at=$&ta
    meas tran vib find vi at=$&tb
    meas tran dx find vd at=$&tx
    meas tran cmx find cm at=$&tx
    meas tran sdp find vsdp at=$&tx
    meas tran sdn find vsdn at=$&tx
    let gain = db(0.04/(vib-via))
    let dev = 1000*($x - 0.02 - slope*(dx-dhi))
    let cmmv = 1000*cmx
    let vsd = (sdp + sdn - abs(sdp - sdn))/2
    echo "residue $x V per side"
    echo "gain_db = $&gain"
    echo "dev_mv = $&dev"
    echo "cm_mv = $&cmmv"
    echo "vsd_pair_v = $&vsd"
  end
end
if found = 0
  quit 1
end
quit 0
.endc

.end
