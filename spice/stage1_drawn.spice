.include stage.spice
* Stage 1 as drawn, for LVS of layout/stage1.py: the stage cell without the
* estimated wire loads and the bootstrap wells of spice/stage1.spice, which
* the extracted layout gives instead (the wells as far as Magic extracts
* them). The inner level keeps the probe paths of stage.
.subckt stage1 VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL
X1 VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL stage1_core
.ends stage1

.subckt stage1_core VDD VDDD VSS VINP VINN VOUTP VOUTN VREFP VREFN VCM VCMI IB T20 T12
+ VCALP VCALN PS PSE PA LC GS GA CALIN CALDAC DH DL
XM VDD VDDD VSS VINP VINN TPP TPN VOUTP VOUTN VREFP VREFN VCMI VCALP VCALN
+ PS PSE PA GA CALIN CALDAC XL XLB XNL XNLB XH XHB XNH XNHB
+ BSAP BSBP BZP BCFP BSAN BSBN BZN BCFN WIP WIN WCP WCN WFP WFN WDP WDN mdac_core
XA VDD VSS TPN TPP VOUTP VOUTN VCM IB GA GS ota
XCH VDD VSS LC VINP VINN T20 T12 CHP CHN cmp
XCL VDD VSS LC VINP VINN T12 T20 CLP CLN cmp
XD VDDD VSS CHP CHN CLP CLN PA CALDAC DH DL XL XLB XNL XNLB XH XHB XNH XNHB decode
.ends stage1_core
