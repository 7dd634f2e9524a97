cmp_offset: comparator trip point at +Vref/4 and decision time at 1 mV overdrive

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.param vdd=1.2

.include sg13g2_stdcell.spice
.include ../spice/cmp.spice

.options method=gear reltol=1e-4 trtol=20 noinit

* STIMULUS SETTINGS
.param vcm=0.6           $ input and reference common mode
.param vref=0.1          $ stage-1 upper threshold, +Vref/4
.param span=0.04         $ ramp covers vref plus or minus span
.param period=25n        $ 40 MHz
.param ncycles=200
.param tstop={(ncycles+1)*period}

* SUPPLIES
* The comparator has its own source so that its current can be read alone
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}

* CLOCK
* 100 ps edges through 50 ohm into a kit buffer, high while evaluating
VCLK clk_source 0 PULSE(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
RCLK clk_source clk_in 50
XCLKBUF clk_buf clk_in vddd 0 sg13g2_buf_2
VCLKPIN clk_buf clk 0    $ reads the charge drawn by the CLK pin

* SIGNAL PAIR
* Slow ramp of INP-INN across the threshold, 50 ohm per side
VINP inp_source 0 PWL(0 {vcm+(vref-span)/2} {tstop} {vcm+(vref+span)/2})
VINN inn_source 0 PWL(0 {vcm-(vref-span)/2} {tstop} {vcm-(vref+span)/2})
RINP inp_source inp 50
RINN inn_source inn 50

* REFERENCE PAIR
* Thevenin model of two ladder taps, about 1 kOhm and decoupled
VREFP refp_source 0 {vcm+vref/2}
VREFN refn_source 0 {vcm-vref/2}
RREFP refp_source refp 1k
RREFN refn_source refn 1k
CREFP refp 0 1p
CREFN refn 0 1p

* COMPARATOR
XCMP vdda 0 clk inp inn refp refn outp outn cmp

* LOAD
* D input of a decode latch on each output, held closed
XLOADP load_p outp 0 vddd 0 sg13g2_dlhq_1
XLOADN load_n outn 0 vddd 0 sg13g2_dlhq_1

* SETTINGS READ BACK BY THE CONTROL BLOCK
VSETREF set_ref 0 {vref}

.tran 1n {tstop}

.control
set num_threads=1
save vdda clk outp outn inp inn inp_source inn_source refp refn set_ref i(vdda) i(vclkpin)

* TRIP POINT
* The ramp rises 0.4 mV a cycle. The first cycle that sets OUTP bounds the trip
* point to one step, and the midpoint between it and the cycle before is taken.
* A check whose expression cannot be evaluated counts as false, so each one
* sets a flag on success rather than on failure.
run
let supply = -1
let vref = -1
let tclk0 = -1
let tclk1 = -1
let tflip = -1
meas tran supply FIND v(vdda) AT=1n
meas tran vref FIND v(set_ref) AT=1n
let half = supply/2
meas tran tclk0 WHEN v(clk)=$&half RISE=1
meas tran tclk1 WHEN v(clk)=$&half RISE=2
meas tran tflip WHEN v(outp)=$&half RISE=1 FROM=100n
let found = 0
if supply > 0 & vref > 0 & tclk0 > 0 & tclk1 > tclk0 & tflip > tclk1
  let found = 1
end
if found = 0
  echo "error: supply, clock or OUTP rise not found, or trip point outside the ramp"
  quit 1
end
let period = tclk1 - tclk0
let tedge = tclk0 + period*floor((tflip - tclk0)/period)
let tbefore = tedge - period
let vsource = v(inp_source) - v(inn_source)
let vmid = (v(inp_source) + v(inn_source))/2
let vedge = -1
let vprior = -1
let vcm = -1
meas tran vedge FIND vsource AT=$&tedge
meas tran vprior FIND vsource AT=$&tbefore
meas tran vcm FIND vmid AT=1n
let vstep = vedge - vprior
let found = 0
if vstep > 0 & vstep < 0.002 & vcm > 0
  let found = 1
end
if found = 0
  echo "error: trip cycle not found on the ramp"
  quit 1
end
let vtrip = vedge - vstep/2
let offset = (vtrip - vref)*1000
echo "offset_mv = $&offset"

* DECISION TIME
* The ramp needs only the order of events and runs with a long maximum step.
* Edges are timed here with a 10 ps step, which reads them within 2%.
* Six cycles at the trip point plus the overdrives below, each changed halfway
* through the reset phase before it. Cycle 3 sets OUTP and cycle 4 sets OUTN.
* The trip point is known to about 0.3 mV, so one side sees more than 1 mV and
* the other less. Their mean cancels that error to first order and is the
* figure, with both sides printed.
let overdrive = vector(6)*0 + 0.001
let overdrive[0] = -0.02
let overdrive[2] = -0.001
let overdrive[4] = -0.001
let pwlp = vector(22)*0
let pwln = vector(22)*0
let pwlp[1] = vcm + (vtrip + overdrive[0])/2
let pwln[1] = vcm - (vtrip + overdrive[0])/2
let k = 1
while k < 6
  let tk = tclk0 - period/2 + k*period
  let i = 4*k - 2
  let pwlp[i] = tk
  let pwln[i] = tk
  let pwlp[i+1] = pwlp[i-1]
  let pwln[i+1] = pwln[i-1]
  let pwlp[i+2] = tk + 100p
  let pwln[i+2] = tk + 100p
  let pwlp[i+3] = vcm + (vtrip + overdrive[k])/2
  let pwln[i+3] = vcm - (vtrip + overdrive[k])/2
  let k = k + 1
end
alter @vinp[pwl] = pwlp
alter @vinn[pwl] = pwln
let tend = tclk0 + 5.6*period
set half = "$&half"
set period = "$&period"
set supply = "$&supply"
tran 10p $&tend

* A new plot is current from here, so the settings come back as variables
let half = $half
let period = $period
let supply = $supply
let tc1 = -1
let tc3 = -1
let tc4 = -1
let tc5 = -1
let tp3 = -1
let tn4 = -1
meas tran tc1 WHEN v(clk)=$&half RISE=2
meas tran tc3 WHEN v(clk)=$&half RISE=4
meas tran tc4 WHEN v(clk)=$&half RISE=5
meas tran tc5 WHEN v(clk)=$&half RISE=6
meas tran tp3 WHEN v(outp)=$&half RISE=1 FROM=$&tc3
meas tran tn4 WHEN v(outn)=$&half RISE=1 FROM=$&tc4
let found = 0
if tc1 > 0 & tc3 > tc1 & tc4 > tc3 & tc5 > tc4 & tp3 > tc3 & tn4 > tc4 & tp3 < tc3 + period/2 & tn4 < tc4 + period/2
  let found = 1
end
if found = 0
  echo "error: no decision within the evaluation phase at 1 mV overdrive"
  quit 1
end
let tup = (tp3 - tc3)*1e9
let tdown = (tn4 - tc4)*1e9
let tdecide = (tup + tdown)/2
echo "t_decide_ns = $&tdecide"
echo "t_decide_up_ns = $&tup"
echo "t_decide_down_ns = $&tdown"

* KICKBACK
* Differential disturbance on each pair through cycle 3, from just before its
* clock edge until the next one
let tquiet = tc3 - 0.2n
let tnext = tc4 - 0.2n
let vrefd = v(refp) - v(refn)
let vrefc = (v(refp) + v(refn))/2
let vpind = v(inp) - v(inn) - v(inp_source) + v(inn_source)
let ref0 = -9
let refc0 = -9
let refmax = -9
let refmin = -9
let refcmin = -9
let refnext = -9
let pinmax = -9
let pinmin = -9
meas tran ref0 FIND vrefd AT=$&tquiet
meas tran refc0 FIND vrefc AT=$&tquiet
meas tran refmax MAX vrefd FROM=$&tquiet TO=$&tnext
meas tran refmin MIN vrefd FROM=$&tquiet TO=$&tnext
meas tran refcmin MIN vrefc FROM=$&tquiet TO=$&tnext
meas tran refnext FIND vrefd AT=$&tnext
meas tran pinmax MAX vpind FROM=$&tquiet TO=$&tnext
meas tran pinmin MIN vpind FROM=$&tquiet TO=$&tnext
let found = 0
if ref0 > -9 & refc0 > -9 & refmax > -9 & refmin > -9 & refcmin > -9 & refnext > -9 & pinmax > -9 & pinmin > -9
  let found = 1
end
if found = 0
  echo "error: kickback window not found"
  quit 1
end
let kickref = 1000*(refmax - ref0)
if ref0 - refmin > refmax - ref0
  let kickref = 1000*(refmin - ref0)
end
let kickrefcm = 1000*(refcmin - refc0)
let kickrefleft = 1000*(refnext - ref0)
let kickin = 1000*pinmax
if -pinmin > pinmax
  let kickin = 1000*pinmin
end
echo "kick_ref_mv = $&kickref"
echo "kick_ref_cm_mv = $&kickrefcm"
echo "kick_ref_left_mv = $&kickrefleft"
echo "kick_in_mv = $&kickin"

* POWER
* Four cycles that each flip the output. The charge drawn through the CLK pin
* is counted with the comparator, since the clock driver pays for it.
let tfrom = tc1 - 1n
let tto = tc5 - 1n
let tclkhigh = tc1 + period/2 - 0.5n
let iavg = 1
let qclk = -1
meas tran iavg AVG i(vdda) FROM=$&tfrom TO=$&tto
meas tran qclk INTEG i(vclkpin) FROM=$&tfrom TO=$&tclkhigh
let found = 0
if iavg < 0 & qclk > 0
  let found = 1
end
if found = 0
  echo "error: supply current or clock charge not found"
  quit 1
end
let qcycle = -iavg*period + qclk
let power = qcycle*supply/period*1e6
let cswitched = qcycle/supply*1e15
echo "power_uw = $&power"
echo "c_switched_ff = $&cswitched"
rusage time
rusage elapsed
.endc

.end
