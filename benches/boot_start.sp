* bootsw start-up from a discharged boot capacitor

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.param vdd=1.2
.include ../spice/bootsw.spice

* SUPPLY AND STIMULUS
VDD VDD 0 {vdd}
VCLK CLKS 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 12.4n 25n)
RCLK CLKS CLK 50
VIN INS 0 0.6
RIN INS IN 50

* STAGE-1 INPUT SWITCH AND ITS SAMPLING LOAD
X1 VDD 0 CLK IN OUT G bootsw wsw=24u cboot=35u
CL OUT 0 1p

* DISCHARGED BOOT CAPACITOR
.ic v(x1.x1.top)=0 v(x1.bot)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 50p 1000n
linearize v(g) v(in)

* G is sampled 0.4 ns before the end of every on phase.
let step = 50p
let cycles = 40
let last = floor((0.3n + (cycles - 1)*25n + 12n)/step + 0.5)
if last >= length(time)
  echo boot_start: transient too short for the samples
  quit 1
end

* STEADY LEVEL FROM THE LAST FOUR CYCLES
let steady = 0
let k = cycles - 4
while k < cycles
  let index = floor((0.3n + k*25n + 12n)/step + 0.5)
  let steady = steady + v(g)[index]/4
  let k = k + 1
end
let boost = steady - v(in)[last]
let tolerance = 0.02*boost

* LAST CYCLE OUTSIDE THE BAND
let bad = -1
let k = 0
while k < cycles
  let index = floor((0.3n + k*25n + 12n)/step + 0.5)
  if abs(v(g)[index] - steady) > tolerance
    let bad = k
  end
  let k = k + 1
end
if bad >= cycles - 5
  echo boot_start: G has not settled within the run
  quit 1
end
let settle = (0.3n + (bad + 1)*25n + 12n)*1e9
echo steady G $&steady V, boost $&boost V
echo settle_ns = $&settle
.endc
.end
