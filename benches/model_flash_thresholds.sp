* effective thresholds of the flash's comparators as the converter drives them
.include @HEADER@
.include @NETLIST@
.options method=gear reltol=1e-3
.param vdd=@VDD@ vddd=@VDDD@

* SUPPLIES AND REFERENCES
VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VRP VRPS 0 0.8
RRP VRPS VREFP 10
VRN VRNS 0 0.4
RRN VRNS VREFN 10
XDRP VREFP 0 cap_cmim w=115u l=115u
XDRN VREFN 0 cap_cmim w=115u l=115u

* CLOCK
* 40 MHz, 100 ps edges through 50 ohm; its first rise is at 2 ns
VCK CKS 0 pulse(0 {vddd} 2n 100p 100p 12.4n 25n)
RCK CKS CLK 50
XCK VDDD 0 CLK P1 P1E P2 P2E LC1 LC2 clkgen

* CLOCK LOADS
* The gates that the phases drive in the converter (bootstrap clock inputs,
* phase gating, decode enables, the CMFB gate boosters, top-plate switches)
* at about 1.6 fF/um, plus about 100 fF of wire
CLP1 P1 0 200f
CLP2 P2 0 250f
CLP1E P1E 0 100f
CLP2E P2E 0 80f
* The stage comparators' latch clock inputs, about 15 fF each, are in the other deck
CLLC1 LC1 0 120f
CLLC2 LC2 0 90f

* LADDER
* Idle level code (16) and no flash shift, each bit through 50 ohm
VLV4 LV4S 0 {vddd}
RLV4 LV4S LV4 50
VLV3 LV3S 0 0
RLV3 LV3S LV3 50
VLV2 LV2S 0 0
RLV2 LV2S LV2 50
VLV1 LV1S 0 0
RLV1 LV1S LV1 50
VLV0 LV0S 0 0
RLV0 LV0S LV0 50
XLD VDD 0 VREFP VREFN LV4 LV3 LV2 LV1 LV0 0 0 0 T20 T12 T16 T24 T08 VCALP VCALN
+ FHP FHN FMP FMN FLP FLN ladder

* FLASH
* Driven through about the stage-7 OTA's closed-loop output resistance
* (1/(beta gm) with beta 0.42) and loaded by its output side (108 fF at
* quarter scale, from Cf in series with the top plate, Cc, the drains and the
* flip switch). flash2 holds its own input capacitors and switches. The
* source is set by the search.
VSFP SFP 0 dc 0.6 pwl(0 0.6)
VSFN SFN 0 dc 0.6 pwl(0 0.6)
RDFP SFP INFP 3k
RDFN SFN INFN 3k
CDFP INFP 0 108f
CDFN INFN 0 108f
XF VDD VDDD 0 INFP INFN VCALP VCALN P2 LC2 0 FHP FHN FMP FMN FLP FLN F2 F1 F0 flash2
XLOF2 LOF2 F2 VDDD 0 sg13g2_inv_1
XLOF1 LOF1 F1 VDDD 0 sg13g2_inv_1
XLOF0 LOF0 F0 VDDD 0 sg13g2_inv_1

* START
* Preset values under uic: the references, the ladder's taps and flash
* references with the inner plates of their capacitors, the drivers' nodes
* and the flash's bootstraps. The first latch of each comparator only sets
* its previous decision.
.ic @PRESET@

.control
set num_threads=1
save v(lc1) v(lc2) v(vrefp) v(vrefn) @SAVES@
@SEARCH@
.endc
.end
