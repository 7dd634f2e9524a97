cm_step: one stage-1 OTA, top-plate common-mode step in the amplify phase

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.param dcm=0.03          $ idle bottom-plate CM below VCM after the step
.param tstep=0              $ step time, 0 for a run from the start

.include sg13g2_stdcell.spice
.include ../spice/ota.spice
.include ../spice/bias.spice
.options method=gear rshunt=1e12

.param period=25n

* STAGE
* As in cmfb_start, but the sampling capacitors' bottom plates sit at BOT,
* which is VCM - dcm while idle and VCM while amplifying after tstep, so the
* top plates rise in the amplify phase as with a low input common mode.
.subckt ota_stage VDD VSS VCM BOT VCMI IB PS GA GS OUTP OUTN scale=1
XOTA VDD VSS TOPP TOPN OUTP OUTN VCM IB GA GS ota scale={scale}
XTSP TOPP PS VCMI VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XTSN TOPN PS VCMI VSS sg13_lv_nmos w={10u*scale} l=0.13u ng={max(1,2*scale)}
XCSP TOPP BOT cap_cmim w={18.97u*sqrt(scale)} l={18.97u*sqrt(scale)}
XCSN TOPN BOT cap_cmim w={18.97u*sqrt(scale)} l={18.97u*sqrt(scale)}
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
BBOT bot 0 V = 0.6 - dcm*(time > tstep)*(1 - v(pa)/vdd)

* BIAS
XBIASH vdd 0 ibiash vcmih ib1 ib2 ib3 ibh4 ibh5 ibh6 ibh7 pa ps vcm gah gsh bias
VIB2 ib2 vdd 0
VIB3 ib3 vdd 0
VIBH4 ibh4 vdd 0
VIBH5 ibh5 vdd 0
VIBH6 ibh6 vdd 0
VIBH7 ibh7 vdd 0

* PHASES
VPA pa_source 0 PULSE(0 {vdd} 0.6n 100p 100p 11.8n {period})
RPA pa_source pa_in 50
XBPA pa pa_in vdd 0 sg13g2_buf_2
VPS ps_source 0 PULSE(0 {vdd} 13.1n 100p 100p 11.8n {period})
RPS ps_source ps_in 50
XBPS ps ps_in vdd 0 sg13g2_buf_2

XS1 vdd 0 vcm bot vcmih ib1 ps gah gsh o1p o1n ota_stage scale=1

.ic v(o1p)=0.6 v(o1n)=0.6 v(xs1.xota.cmc)=0.62 v(vcmih)=0.549

.control
set num_threads=1
save o1p o1n xs1.xota.cmc xs1.xota.vbn xs1.xota.tail xs1.topp xs1.topn
tran 0.5n 625n
linearize o1p o1n xs1.xota.cmc xs1.xota.vbn xs1.xota.tail xs1.topp xs1.topn
let ncycles = 25
let j = 0
echo "conv  amp_out  amp_cmc  amp_vbn  amp_top  idle_out idle_cmc idle_vbn"
while j < ncycles
  let ia = 23 + 50*j
  let ii = 48 + 50*j
  let ao = (v(o1p)[ia] + v(o1n)[ia])*500
  let ac = v(xs1.xota.cmc)[ia]*1000
  let ab = v(xs1.xota.vbn)[ia]*1000
  let at = (v(xs1.topp)[ia] + v(xs1.topn)[ia])*500
  let io = (v(o1p)[ii] + v(o1n)[ii])*500
  let ic = v(xs1.xota.cmc)[ii]*1000
  let ib = v(xs1.xota.vbn)[ii]*1000
  echo "$&j $&ao $&ac $&ab $&at $&io $&ic $&ib"
  let j = j + 1
end
quit 0
.endc
.end
