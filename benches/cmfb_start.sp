cmfb_start: output common-mode start-up of the three residue amplifiers from each rail

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2

.include sg13g2_stdcell.spice
.include ../spice/ota.spice
.include ../spice/bias.spice

* The shunts let the operating point converge with the floating switched
* nodes. Without them it fails over to a transient operating point, which
* ignores the .ic lines below and starts every output near VCM.
.options method=gear rshunt=1e12

.param period=25n        $ 40 MS/s

* ONE STAGE AROUND ITS OTA
* Cf stays on the output and the top plates are reset to VCMI while the OTA
* is idle, which loads the OTA as the flip-around MDAC does in both phases
* with a zero residue. The next stage's capacitors, two comparator inputs and
* the wire estimate are on each output.
.subckt ota_stage VDD VSS VCM VCMI IB PS GA GS OUTP OUTN scale=1
XOTA VDD VSS TOPP TOPN OUTP OUTN VCM IB GA GS ota scale={scale}
XTSP TOPP PS VCMI VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XTSN TOPN PS VCMI VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XCSP TOPP VCM cap_cmim w={18.97u*sqrt(scale)} l={18.97u*sqrt(scale)}
XCSN TOPN VCM cap_cmim w={18.97u*sqrt(scale)} l={18.97u*sqrt(scale)}
XCFP TOPP OUTN cap_cmim w={17.89u*sqrt(scale)} l={17.89u*sqrt(scale)}
XCFN TOPN OUTP cap_cmim w={17.89u*sqrt(scale)} l={17.89u*sqrt(scale)}
XCNP VCMI OUTP cap_cmim w={18.44u*sqrt(scale)} l={18.44u*sqrt(scale)}
XCNN VCMI OUTN cap_cmim w={18.44u*sqrt(scale)} l={18.44u*sqrt(scale)}
XCLP OUTP VSS cap_cmim w={6.32u*sqrt(scale)} l={6.32u*sqrt(scale)}
XCLN OUTN VSS cap_cmim w={6.32u*sqrt(scale)} l={6.32u*sqrt(scale)}
.ends ota_stage

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcm_source 0 0.6
RVCM vcm_source vcm 10
XCVCM vcm 0 cap_cmim w=115u l=115u
IBIASH 0 ibiash 20u
IBIASL 0 ibiasl 20u

* BIAS
* One bias block for each set of three stages, each fed its own 20 uA
XBIASH vdd 0 ibiash vcmih ib1 ib2 ib3 ibh4 ibh5 ibh6 ibh7 pa ps vcm gah gsh bias
XBIASL vdd 0 ibiasl vcmil ib4 ib5 ib6 ibl4 ibl5 ibl6 ibl7 pa ps vcm gal gsl bias
VIBH4 ibh4 vdd 0
VIBH5 ibh5 vdd 0
VIBH6 ibh6 vdd 0
VIBH7 ibh7 vdd 0
VIBL4 ibl4 vdd 0
VIBL5 ibl5 vdd 0
VIBL6 ibl6 vdd 0
VIBL7 ibl7 vdd 0

* PHASES
* 100 ps edges through 50 ohm into kit buffers. Each phase is high for 11.9 ns
* with 0.6 ns gaps, and PA comes first.
VPA pa_source 0 PULSE(0 {vdd} 0.6n 100p 100p 11.8n {period})
RPA pa_source pa_in 50
XBPA pa pa_in vdd 0 sg13g2_buf_2
VPS ps_source 0 PULSE(0 {vdd} 13.1n 100p 100p 11.8n {period})
RPS ps_source ps_in 50
XBPS ps ps_in vdd 0 sg13g2_buf_2

* STAGES
* The first three start with their outputs at VDD and the common-mode node at
* VSS, the last three the other way round, so that the loads start off and on
* against the outputs.
XS1 vdd 0 vcm vcmih ib1 ps gah gsh o1p o1n ota_stage scale=1
XS2 vdd 0 vcm vcmih ib2 ps gah gsh o2p o2n ota_stage scale=0.5
XS3 vdd 0 vcm vcmih ib3 ps gah gsh o3p o3n ota_stage scale=0.25
XS4 vdd 0 vcm vcmil ib4 ps gal gsl o4p o4n ota_stage scale=1
XS5 vdd 0 vcm vcmil ib5 ps gal gsl o5p o5n ota_stage scale=0.5
XS6 vdd 0 vcm vcmil ib6 ps gal gsl o6p o6n ota_stage scale=0.25

.ic v(o1p)={vdd} v(o1n)={vdd} v(xs1.xota.cmc)=0
.ic v(o2p)={vdd} v(o2n)={vdd} v(xs2.xota.cmc)=0
.ic v(o3p)={vdd} v(o3n)={vdd} v(xs3.xota.cmc)=0
.ic v(o4p)=0 v(o4n)=0 v(xs4.xota.cmc)={vdd}
.ic v(o5p)=0 v(o5n)=0 v(xs5.xota.cmc)={vdd}
.ic v(o6p)=0 v(o6n)=0 v(xs6.xota.cmc)={vdd}

.control
set num_threads=1
save o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n

tran 0.5n 1000n
linearize o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n
let period = 25n
let ncycles = 40
let step = time[1] - time[0]
let found = 0
if abs(step - 0.5n) < 1f & length(time) > 2000
  let found = 1
end
if found = 0
  echo "error: the transient did not reach its end on a 0.5 ns grid"
  quit 1
end

* SETTLING
* The output common mode is read 0.55 ns before each fall of PA, the end of
* the amplify phase. The final value is the mean of the last four reads, which
* must agree within 2 mV, and the settling time is the first read after which
* every read stays within 10 mV of it.
let k = 1
while k <= 6
  let cm = (v(o{$&k}p)+v(o{$&k}n))/2
  let reads = vector(ncycles)*0
  let j = 0
  while j < ncycles
    let reads[j] = cm[24 + 50*j]
    let j = j + 1
  end
  let last = reads[ncycles-4] + reads[ncycles-3] + reads[ncycles-2] + reads[ncycles-1]
  let final = last/4
  let spread = abs(reads[ncycles-1]-reads[ncycles-4]) + abs(reads[ncycles-2]-reads[ncycles-3])
  let first = ncycles
  let j = ncycles - 1
  while j >= 0
    if abs(reads[j]-final) > 0.01
      break
    end
    let first = j
    let j = j - 1
  end
  let found = 0
  if spread < 0.002 & final > 0.5 & final < 0.7 & first < ncycles - 4
    let found = 1
  end
  if k <= 3
    set start = "VDD"
  else
    set start = "VSS"
  end
  let scale = 1
  if k = 2 | k = 5
    let scale = 0.5
  end
  if k = 3 | k = 6
    let scale = 0.25
  end
  if found = 0
    echo "error: OTA at scale $&scale from $start did not settle"
    quit 1
  end
  let settle = (12n + first*period)*1e9
  let finalmv = final*1000
  echo "ota scale $&scale from $start, final common mode $&finalmv mV"
  echo "settle_ns = $&settle"
  let k = k + 1
end
quit 0
.endc

.end
