* effective thresholds of the seven stages' comparators as the converter drives them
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
* The flash's three latch clock inputs, about 15 fF each, are in the other deck
CLLC2 LC2 0 45f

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

* STAGE COMPARATORS
* Each stage's pair on one input node, driven through about the closed-loop
* output resistance of the stage before it, 1/(beta gm) with beta 0.42, and
* loaded by what that node carries besides the comparators. That is the
* driving OTA's output side (430 fF at full scale, from Cf in series with the
* top plate, Cc, the drains and the flip switch) and the stage's own sampling
* side (330 fF at full scale, from the bottom plates, the switch junctions
* and Cs in series with the top plate).
* Stage 1 is driven by the bench's 50 ohm. The sources are set by the search.
VS1P S1P 0 dc 0.6 pwl(0 0.6)
VS1N S1N 0 dc 0.6 pwl(0 0.6)
RD1P S1P IN1P 50
RD1N S1N IN1N 50
CD1P IN1P 0 330f
CD1N IN1N 0 330f
XC1H VDD 0 LC1 IN1P IN1N T20 T12 H1P H1N cmp
XC1L VDD 0 LC1 IN1P IN1N T12 T20 L1P L1N cmp

VS2P S2P 0 dc 0.6 pwl(0 0.6)
VS2N S2N 0 dc 0.6 pwl(0 0.6)
RD2P S2P IN2P 750
RD2N S2N IN2N 750
CD2P IN2P 0 595f
CD2N IN2N 0 595f
XC2H VDD 0 LC2 IN2P IN2N T20 T12 H2P H2N cmp
XC2L VDD 0 LC2 IN2P IN2N T12 T20 L2P L2N cmp

VS3P S3P 0 dc 0.6 pwl(0 0.6)
VS3N S3N 0 dc 0.6 pwl(0 0.6)
RD3P S3P IN3P 1.5k
RD3N S3N IN3N 1.5k
CD3P IN3P 0 298f
CD3N IN3N 0 298f
XC3H VDD 0 LC1 IN3P IN3N T20 T12 H3P H3N cmp
XC3L VDD 0 LC1 IN3P IN3N T12 T20 L3P L3N cmp

VS4P S4P 0 dc 0.6 pwl(0 0.6)
VS4N S4N 0 dc 0.6 pwl(0 0.6)
RD4P S4P IN4P 3k
RD4N S4N IN4N 3k
CD4P IN4P 0 190f
CD4N IN4N 0 190f
XC4H VDD 0 LC2 IN4P IN4N T20 T12 H4P H4N cmp
XC4L VDD 0 LC2 IN4P IN4N T12 T20 L4P L4N cmp

VS5P S5P 0 dc 0.6 pwl(0 0.6)
VS5N S5N 0 dc 0.6 pwl(0 0.6)
RD5P S5P IN5P 3k
RD5N S5N IN5N 3k
CD5P IN5P 0 190f
CD5N IN5N 0 190f
XC5H VDD 0 LC1 IN5P IN5N T20 T12 H5P H5N cmp
XC5L VDD 0 LC1 IN5P IN5N T12 T20 L5P L5N cmp

VS6P S6P 0 dc 0.6 pwl(0 0.6)
VS6N S6N 0 dc 0.6 pwl(0 0.6)
RD6P S6P IN6P 3k
RD6N S6N IN6N 3k
CD6P IN6P 0 190f
CD6N IN6N 0 190f
XC6H VDD 0 LC2 IN6P IN6N T20 T12 H6P H6N cmp
XC6L VDD 0 LC2 IN6P IN6N T12 T20 L6P L6N cmp

VS7P S7P 0 dc 0.6 pwl(0 0.6)
VS7N S7N 0 dc 0.6 pwl(0 0.6)
RD7P S7P IN7P 3k
RD7N S7N IN7N 3k
CD7P IN7P 0 190f
CD7N IN7N 0 190f
XC7H VDD 0 LC1 IN7P IN7N T20 T12 H7P H7N cmp
XC7L VDD 0 LC1 IN7P IN7N T12 T20 L7P L7N cmp

* DECODE INPUTS
* Each latch output drives two or three decode gates, about 10 fF
CH1P H1P 0 10f
CH1N H1N 0 10f
CL1P L1P 0 10f
CL1N L1N 0 10f
CH2P H2P 0 10f
CH2N H2N 0 10f
CL2P L2P 0 10f
CL2N L2N 0 10f
CH3P H3P 0 10f
CH3N H3N 0 10f
CL3P L3P 0 10f
CL3N L3N 0 10f
CH4P H4P 0 10f
CH4N H4N 0 10f
CL4P L4P 0 10f
CL4N L4N 0 10f
CH5P H5P 0 10f
CH5N H5N 0 10f
CL5P L5P 0 10f
CL5N L5N 0 10f
CH6P H6P 0 10f
CH6N H6N 0 10f
CL6P L6P 0 10f
CL6N L6N 0 10f
CH7P H7P 0 10f
CH7N H7N 0 10f
CL7P L7P 0 10f
CL7N L7N 0 10f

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
