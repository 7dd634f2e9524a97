* stage-1 residue amplifier noise in its amplify configuration, and the checks behind it
* This is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The amplify phase is held
* as a steady circuit and its output noise integrated over the band. The
* sampling kT/C is added by the bench from the capacitance measured here.
.include @HEADER@
.include @NETLIST@
.options method=gear reltol=1e-4
.param vdd=@VDD@ vddd=@VDDD@

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
VCM VCMS 0 dc 0.6 ac 0
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u
XDRP VREFP 0 cap_cmim w=115u l=115u
XDRN VREFN 0 cap_cmim w=115u l=115u
XDCM VCM 0 cap_cmim w=115u l=115u

* BIAS
* Phases held low, so its gate boosters idle
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 0 0 VCM G1 G2 bias

* SWITCH GATES
* Every switch that is on while stage 1 amplifies is held at its boosted
* level, as the bootstraps and the bias block's boosters give it
VBOOST BOOST 0 {0.6+0.9*vdd}

* RESIDUE AMPLIFIER
* OUTP follows INP, so the P-side top plate (TPP) is the OTA's inverting input
XA VDD 0 TPN TPP OUTP OUTN VCM IB1 BOOST 0 ota scale=1

* COMMON-MODE SERVO
* The CMFB is switched-capacitor and has no small-signal form. A DC servo
* through 1 GH holds the output common mode at VCM, as the refresh does, and
* is open at every frequency of the integration.
BCM CMS 0 V='v(xa.vbn)+10*((v(outp)+v(outn))/2-v(vcm))'
LCM CMS XA.CMC 1G

* AMPLIFY NETWORK
* Stage 1's MDAC with D = 0: the Cs halves of each side to opposite
* references through the sub-DAC switches, Cz's plates shorted across the
* sides by XSZ, Cf to the output through the flip switch, the top-plate
* switch open. The inductors set the top plates' DC level at VCMI, as the
* sampling phase leaves it, and are open for AC.
XCSAP TPP BSAP cap_cmim w=6.53u l=26.12u
XCSBP TPP BSBP cap_cmim w=6.53u l=26.12u
XCZP TPP BZP cap_cmim w=6.53u l=6.53u
XCFP TPP BCFP cap_cmim w=6.53u l=45.71u
XCSAN TPN BSAN cap_cmim w=6.53u l=26.12u
XCSBN TPN BSBN cap_cmim w=6.53u l=26.12u
XCZN TPN BZN cap_cmim w=6.53u l=6.53u
XCFN TPN BCFN cap_cmim w=6.53u l=45.71u
XRAPP BSAP 0 VREFP VDD sg13_lv_pmos w=24u l=0.13u ng=5
XRBPN BSBP VDD VREFN 0 sg13_lv_nmos w=16u l=0.13u ng=4
XRANN BSAN VDD VREFN 0 sg13_lv_nmos w=16u l=0.13u ng=4
XRBNP BSBN 0 VREFP VDD sg13_lv_pmos w=24u l=0.13u ng=5
XSZ BZP BOOST BZN 0 sg13_lv_nmos w=2u l=0.13u
XSFP OUTP BOOST BCFP OUTP sg13_lv_nmos w=20u l=0.4u ng=2
XSFN OUTN BOOST BCFN OUTN sg13_lv_nmos w=20u l=0.4u ng=2
XTPP TPP 0 VCMI 0 sg13_lv_nmos w=10u l=0.13u ng=2
XTPN TPN 0 VCMI 0 sg13_lv_nmos w=10u l=0.13u ng=2
LTPP TPP VCMI 1G
LTPN TPN VCMI 1G
CWSAP BSAP 0 20f
CWSBP BSBP 0 20f
CWCFP BCFP 0 30f
CWZP BZP 0 5f
CWTP TPP 0 10f
CWSAN BSAN 0 20f
CWSBN BSBN 0 20f
CWCFN BCFN 0 30f
CWZN BZN 0 5f
CWTN TPN 0 10f

* STAGE-2 LOAD
* Stage 2 sampling: its input switches, its half-scale capacitors with the
* top plate on VCMI, its two comparators' gates and the wire (about 20 fF each)
.subckt sampling_load IN VCMI BOOST VDD VSS
XSF IN BOOST BCF IN sg13_lv_nmos w=9u l=0.4u
XSA IN BOOST BSA VSS sg13_lv_nmos w=5u l=0.13u
XSB IN BOOST BSB VSS sg13_lv_nmos w=5u l=0.13u
XSZ IN BOOST BZ VSS sg13_lv_nmos w=1u l=0.13u
XCSA TP BSA cap_cmim w=4.617u l=18.47u
XCSB TP BSB cap_cmim w=4.617u l=18.47u
XCZ TP BZ cap_cmim w=4.617u l=4.617u
XCF TP BCF cap_cmim w=4.617u l=32.32u
XST TP VDD VCMI VSS sg13_lv_nmos w=5u l=0.13u
CWSA BSA VSS 10f
CWSB BSB VSS 10f
CWCF BCF VSS 15f
CWZ BZ VSS 2.5f
CWT TP VSS 5f
XCC1 IN VSS cap_cmim w=3.65u l=3.65u
XCC2 IN VSS cap_cmim w=3.65u l=3.65u
XCW IN VSS cap_cmim w=3.65u l=3.65u
.ends sampling_load
XLP OUTP VCMI BOOST VDD 0 sampling_load
XLN OUTN VCMI BOOST VDD 0 sampling_load

* NOISE CHECKS
* A poly resistor and an on switch, each alone across 1 pF, must each give
* kT/C over the band, whatever their resistance.
XRCHK RCHK RX 0 rppd w=1u l=21u
VRCHK RX 0 dc 0 ac 0
CRCHK RCHK 0 1p
XMCHK MCHK VDD MX 0 sg13_lv_nmos w=1u l=0.13u
VMCHK MX 0 dc 0 ac 0
CMCHK MCHK 0 1p

* SAMPLING CAPACITANCE
* Cs, Cz and Cf of one side of stage 1 in parallel, read at 1 MHz
VCAP CAPS 0 dc 0 ac 1
XCAP1 CAPS 0 cap_cmim w=6.53u l=26.12u
XCAP2 CAPS 0 cap_cmim w=6.53u l=26.12u
XCAP3 CAPS 0 cap_cmim w=6.53u l=6.53u
XCAP4 CAPS 0 cap_cmim w=6.53u l=45.71u

.control
set num_threads=1
* KLU breaks .noise
option sparse

* OPERATING POINT
op
let cmerror = abs((v(outp)+v(outn))/2-v(vcm))
let found = 0
if cmerror < 0.005
  let found = 1
end
if found = 0
  echo "error: no operating point with the output common mode at VCM"
  quit 1
end

* SAMPLING CAPACITANCE
ac lin 1 1meg 1meg
let capacitance = abs(i(vcap))/(2*pi*1e6)
set capacitance = "$&capacitance"

* BAND
* From one bin of a 4096-point FFT at 40 MHz up to well past the closed loop
noise v(outp,outn) vcm dec 20 10k 100g
let amplifier = onoise_total
set amplifier = "$&amplifier"
noise v(rchk) vrchk dec 20 10k 100g
let resistor = onoise_total
set resistor = "$&resistor"
noise v(mchk) vmchk dec 20 10k 100g
let switch = onoise_total
set switch = "$&switch"
echo "capacitance_f = $capacitance"
echo "amplifier_out_v = $amplifier"
echo "resistor_check_v = $resistor"
echo "switch_check_v = $switch"
quit 0
.endc
.end
