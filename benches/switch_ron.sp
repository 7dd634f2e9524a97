* on-resistance of every switch type at ss_cold, and bootsw stress at ff_cold

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.temp -40
.param vdd=1.08
.include ../spice/bootsw.spice

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clks 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 12.4n 25n)
RCLK clks clk 50

* INPUT LEVELS
* IN steps up one level late in the off phase of every cycle from the third
* on, by 0.1 V for the bootstrapped switches and 50 mV for the plain one. Each OUT
* is held 10 mV below its IN, both through 10 ohm.
VIB vib 0 pwl(0 0.350 73.3n 0.350 73.5n 0.450 98.3n 0.450 98.5n 0.550 123.3n 0.550 123.5n 0.650 148.3n 0.650 148.5n 0.750 173.3n 0.750 173.5n 0.850)
VOB vob 0 pwl(0 0.340 73.3n 0.340 73.5n 0.440 98.3n 0.440 98.5n 0.540 123.3n 0.540 123.5n 0.640 148.3n 0.640 148.5n 0.740 173.3n 0.740 173.5n 0.840)
VIT vit 0 pwl(0 0.150 73.3n 0.150 73.5n 0.200 98.3n 0.200 98.5n 0.250 123.3n 0.250 123.5n 0.300 148.3n 0.300 148.5n 0.350)
VOT vot 0 pwl(0 0.140 73.3n 0.140 73.5n 0.190 98.3n 0.190 98.5n 0.240 123.3n 0.240 123.5n 0.290 148.3n 0.290 148.5n 0.340)

* BOOTSTRAPPED SWITCHES
RI40 vib in40 10
VM40 vm40 vob 0
RO40 vm40 out40 10
XB40 vdd vss clk in40 out40 g40 bootsw wsw=40u cboot=45u
RI24 vib in24 10
VM24 vm24 vob 0
RO24 vm24 out24 10
XB24 vdd vss clk in24 out24 g24 bootsw wsw=24u cboot=35u
RI10 vib in10 10
VM10 vm10 vob 0
RO10 vm10 out10 10
XB10 vdd vss clk in10 out10 g10 bootsw wsw=10u cboot=22u
RI2 vib in2 10
VM2 vm2 vob 0
RO2 vm2 out2 10
XB2 vdd vss clk in2 out2 g2 bootsw wsw=2u cboot=10u

* PLAIN NMOS TOP-PLATE SWITCH
RIT vit int 10
VMT vmt vot 0
ROT vmt outt 10
XT int clk outt vss sg13_lv_nmos w=5u l=0.13u

.save v(int) v(outt) i(vmt) i(vm40) i(vm24) i(vm10) i(vm2) v(clk) v(vdd) v(vss) v(g40) v(in40)
+ v(out40) v(xb40.x1.clkb) v(xb40.x1.top) v(xb40.bot) v(xb40.x1.p) v(g24) v(in24) v(out24) v(xb24.x1.clkb)
+ v(xb24.x1.top) v(xb24.bot) v(xb24.x1.p) v(g10) v(in10) v(out10) v(xb10.x1.clkb) v(xb10.x1.top) v(xb10.bot)
+ v(xb10.x1.p) v(g2) v(in2) v(out2) v(xb2.x1.clkb) v(xb2.x1.top) v(xb2.bot) v(xb2.x1.p)

.options method=gear reltol=1e-4
.control
set num_threads=1

* ON-RESISTANCE AT SS_COLD
* Level n is sampled 0.4 ns before the end of on phase n+2.
tran 50p 205n
linearize
let last = floor((0.3n + 25n*(6 + 1) + 12n)/50p + 0.5)
if last >= length(time)
  echo switch_ron: transient too short for the samples
  quit 1
end
foreach size 40 24 10 2
  let rmax = 0
  let rmin = 1e9
  let n = 0
  while n < 6
    let index = floor((0.3n + 25n*(n + 2) + 12n)/50p + 0.5)
    let r = (v(in$size[1])[index] - v(out$size[1])[index])/i(vm$size[1])[index]
    let level = 350 + 100*n
    echo ron_boot$size[1]_$&level = $&r
    if r > rmax
      let rmax = r
    end
    if r < rmin
      let rmin = r
    end
    let n = n + 1
  end
  let spread = 100*(rmax - rmin)/rmin
  echo spread_boot$size[1]_pct = $&spread
end
let n = 0
while n < 5
  let index = floor((0.3n + 25n*(n + 2) + 12n)/50p + 0.5)
  let r = (v(int)[index] - v(outt)[index])/i(vmt)[index]
  let level = 150 + 50*n
  echo ron_plain5_$&level = $&r
  let n = n + 1
end

* STRESS AT FF_COLD
* The parameters below are those of section mos_ff of cornerMOSlv.lib and
* cap_bcs of cornerCAP.lib; both corners are at -40 C.
alterparam sg13g2_lv_nmos_vfbo=1.0
alterparam sg13g2_lv_nmos_ctl=1.4310
alterparam sg13g2_lv_nmos_rsw1=0.9000
alterparam sg13g2_lv_nmos_muew=0.7780
alterparam sg13g2_lv_nmos_dphibo=0.8137
alterparam sg13g2_lv_nmos_dphibl=0.6550
alterparam sg13g2_lv_nmos_dphibw=0.6105
alterparam sg13g2_lv_nmos_dphiblw=0.9300
alterparam sg13g2_lv_nmos_themuo=0.8708
alterparam sg13g2_lv_nmos_thesatl=0.5510
alterparam sg13g2_lv_nmos_thesatw=1.4300
alterparam sg13g2_lv_nmos_thesatlw=0.0860
alterparam sg13g2_lv_nmos_toxo=0.9600
alterparam sg13g2_lv_nmos_toxovo=0.9600
alterparam sg13g2_lv_nmos_cjorbot=0.9200
alterparam sg13g2_lv_nmos_cjorsti=0.9200
alterparam sg13g2_lv_nmos_cjorgat=0.9200
alterparam sg13g2_lv_pmos_vfbo=1.0
alterparam sg13g2_lv_pmos_ctl=2.4800
alterparam sg13g2_lv_pmos_rsw1=0.5000
alterparam sg13g2_lv_pmos_muew=0.9620
alterparam sg13g2_lv_pmos_dphibo=1.2350
alterparam sg13g2_lv_pmos_dphibl=0.5066
alterparam sg13g2_lv_pmos_dphibw=3.9230
alterparam sg13g2_lv_pmos_dphiblw=1.0000
alterparam sg13g2_lv_pmos_themuo=1.0200
alterparam sg13g2_lv_pmos_thesatl=0.1880
alterparam sg13g2_lv_pmos_thesatw=1.2440
alterparam sg13g2_lv_pmos_thesatlw=2.0000
alterparam sg13g2_lv_pmos_toxo=0.9600
alterparam sg13g2_lv_pmos_toxovo=0.9600
alterparam sg13g2_lv_pmos_cjorbot=0.9200
alterparam sg13g2_lv_pmos_cjorsti=0.9200
alterparam sg13g2_lv_pmos_cjorgat=0.9200
alterparam cap_carea=1.35e-15
alterparam cap_cpara=0.9
alterparam vdd=1.32
reset
tran 10p 205n 25n

let worst = 0
let local = 0
set dn = ( xmpi xmni xmnb xmpt xmpp xmnp xmpg xmnin xmng xmsw )
set dd = ( xb40.x1.clkb xb40.x1.clkb xb40.bot xb40.x1.top xb40.x1.p xb40.x1.p g40 in40 g40 in40 )
set dg = ( clk clk xb40.x1.clkb g40 clk clk xb40.x1.p g40 xb40.x1.p g40 )
set ds = ( vdd vss vss vdd vdd xb40.bot xb40.x1.top xb40.bot xb40.bot out40 )
set db = ( vdd vss vss xb40.x1.top vdd xb40.bot xb40.x1.top xb40.bot xb40.bot xb40.bot )
let k = 1
while k <= 10
  set j = "$&k"
  let pair = vecmax(abs(v($dd[$j]) - v($dg[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-gate"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-source"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-source"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-bulk"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-bulk"
  end
  let pair = vecmax(abs(v($ds[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] source-bulk"
  end
  let k = k + 1
end
echo xb40 (wsw 40u) worst stress $&local V at $here
if local > worst
  let worst = local
end
let local = 0
set dn = ( xmpi xmni xmnb xmpt xmpp xmnp xmpg xmnin xmng xmsw )
set dd = ( xb24.x1.clkb xb24.x1.clkb xb24.bot xb24.x1.top xb24.x1.p xb24.x1.p g24 in24 g24 in24 )
set dg = ( clk clk xb24.x1.clkb g24 clk clk xb24.x1.p g24 xb24.x1.p g24 )
set ds = ( vdd vss vss vdd vdd xb24.bot xb24.x1.top xb24.bot xb24.bot out24 )
set db = ( vdd vss vss xb24.x1.top vdd xb24.bot xb24.x1.top xb24.bot xb24.bot xb24.bot )
let k = 1
while k <= 10
  set j = "$&k"
  let pair = vecmax(abs(v($dd[$j]) - v($dg[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-gate"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-source"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-source"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-bulk"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-bulk"
  end
  let pair = vecmax(abs(v($ds[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] source-bulk"
  end
  let k = k + 1
end
echo xb24 (wsw 24u) worst stress $&local V at $here
if local > worst
  let worst = local
end
let local = 0
set dn = ( xmpi xmni xmnb xmpt xmpp xmnp xmpg xmnin xmng xmsw )
set dd = ( xb10.x1.clkb xb10.x1.clkb xb10.bot xb10.x1.top xb10.x1.p xb10.x1.p g10 in10 g10 in10 )
set dg = ( clk clk xb10.x1.clkb g10 clk clk xb10.x1.p g10 xb10.x1.p g10 )
set ds = ( vdd vss vss vdd vdd xb10.bot xb10.x1.top xb10.bot xb10.bot out10 )
set db = ( vdd vss vss xb10.x1.top vdd xb10.bot xb10.x1.top xb10.bot xb10.bot xb10.bot )
let k = 1
while k <= 10
  set j = "$&k"
  let pair = vecmax(abs(v($dd[$j]) - v($dg[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-gate"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-source"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-source"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-bulk"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-bulk"
  end
  let pair = vecmax(abs(v($ds[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] source-bulk"
  end
  let k = k + 1
end
echo xb10 (wsw 10u) worst stress $&local V at $here
if local > worst
  let worst = local
end
let local = 0
set dn = ( xmpi xmni xmnb xmpt xmpp xmnp xmpg xmnin xmng xmsw )
set dd = ( xb2.x1.clkb xb2.x1.clkb xb2.bot xb2.x1.top xb2.x1.p xb2.x1.p g2 in2 g2 in2 )
set dg = ( clk clk xb2.x1.clkb g2 clk clk xb2.x1.p g2 xb2.x1.p g2 )
set ds = ( vdd vss vss vdd vdd xb2.bot xb2.x1.top xb2.bot xb2.bot out2 )
set db = ( vdd vss vss xb2.x1.top vdd xb2.bot xb2.x1.top xb2.bot xb2.bot xb2.bot )
let k = 1
while k <= 10
  set j = "$&k"
  let pair = vecmax(abs(v($dd[$j]) - v($dg[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-gate"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-source"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($ds[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-source"
  end
  let pair = vecmax(abs(v($dd[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] drain-bulk"
  end
  let pair = vecmax(abs(v($dg[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] gate-bulk"
  end
  let pair = vecmax(abs(v($ds[$j]) - v($db[$j])))
  if pair > local
    let local = pair
    set here = "$dn[$j] source-bulk"
  end
  let k = k + 1
end
echo xb2 (wsw 2u) worst stress $&local V at $here
if local > worst
  let worst = local
end
echo stress_max_v = $&worst
.endc
.end
