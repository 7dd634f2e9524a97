* operating point of the bias block and the three residue amplifiers, to start the transient decks from
.include @HEADER@
.include @NETLIST@
.options method=gear reltol=1e-4
.param vdd=@VDD@

* SUPPLIES
VDD VDD 0 {vdd}
VCM VCMS 0 0.6
RCM VCMS VCM 10
IBIAS 0 IBIAS 20u

* BIAS
* Phases held low, so its gate boosters idle
XBI VDD 0 IBIAS VCMI IB1 IB2 IB3 IB4 IB5 IB6 IB7 0 0 VCM G1 G2 bias

* AMPLIFIERS
* One OTA of each scale with its inputs at VCMI, where the sampling phase
* leaves the top plates, and its CMFB refresh switches on (GA high, GS low),
* as in the amplify phase
VBOOST BOOST 0 {0.6+0.9*vdd}
XA1 VDD 0 VCMI VCMI OUT1P OUT1N VCM IB1 BOOST 0 ota scale=1
XA2 VDD 0 VCMI VCMI OUT2P OUT2N VCM IB2 BOOST 0 ota scale=0.5
XA3 VDD 0 VCMI VCMI OUT3P OUT3N VCM IB3 BOOST 0 ota scale=0.25

* COMMON-MODE SERVOS
* The switched-capacitor CMFB has no DC form. A servo through 1 GH holds each
* output common mode at VCM, as the refresh does.
BS1 S1 0 V='v(xa1.vbn)+10*((v(out1p)+v(out1n))/2-v(vcm))'
LS1 S1 XA1.CMC 1G
BS2 S2 0 V='v(xa2.vbn)+10*((v(out2p)+v(out2n))/2-v(vcm))'
LS2 S2 XA2.CMC 1G
BS3 S3 0 V='v(xa3.vbn)+10*((v(out3p)+v(out3n))/2-v(vcm))'
LS3 S3 XA3.CMC 1G

.control
set num_threads=1
op
let cmerror = abs((v(out1p)+v(out1n))/2-v(vcm))
let cmerror = max(cmerror, abs((v(out2p)+v(out2n))/2-v(vcm)))
let cmerror = max(cmerror, abs((v(out3p)+v(out3n))/2-v(vcm)))
let found = 0
if cmerror < 0.002
  let found = 1
end
if found = 0
  echo "error: no operating point with the output common modes at VCM"
  quit 1
end
let ibias = v(ibias)
let vcmi = v(vcmi)
echo "start ibias = $&ibias"
echo "start vcmi = $&vcmi"
let k = 1
while k <= 3
  let ib = v(ib{$&k})
  let tail = v(xa{$&k}.tail)
  let vbn = v(xa{$&k}.vbn)
  let cmc = v(xa{$&k}.cmc)
  echo "start ib$&k = $&ib"
  echo "start tail$&k = $&tail"
  echo "start vbn$&k = $&vbn"
  echo "start cmc$&k = $&cmc"
  let k = k + 1
end
quit 0
.endc
.end
