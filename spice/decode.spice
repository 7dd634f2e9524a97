* Decisions to sub-DAC controls. The comparators' SR latches hold each decision
* from the fall of PSE until the next one, through the whole amplify phase, so
* no further latch is needed. DH and DL are buffered from the same latch nodes
* that drive the sub-DAC, so the digital output always carries the level that
* was subtracted, even when a comparator decides late.
.subckt decode VDDD VSS HP HN LP LN PA CALDAC DH DL XL XLB XNL XNLB XH XHB XNH XNHB

* ENABLE
* The sub-DAC is released from the references while the level drives it.
XEN EN CALDAC PA VDDD VSS sg13g2_nor2b_2
XENB ENB EN VDDD VSS sg13g2_inv_2

* CONTROLS
* Active-low lines drive the PMOS switches to VREFP, active-high lines the
* NMOS switches to VREFN.
XGL XLB EN LP VDDD VSS sg13g2_nand2_2
XGNLB XNLB EN LN VDDD VSS sg13g2_nand2_2
XGL2 XL ENB LN VDDD VSS sg13g2_nor2_2
XGNL XNL ENB LP VDDD VSS sg13g2_nor2_2
XGH XHB EN HP VDDD VSS sg13g2_nand2_2
XGNHB XNHB EN HN VDDD VSS sg13g2_nand2_2
XGH2 XH ENB HN VDDD VSS sg13g2_nor2_2
XGNH XNH ENB HP VDDD VSS sg13g2_nor2_2

* OUTPUTS
XOH DH HP VDDD VSS sg13g2_buf_1
XOL DL LP VDDD VSS sg13g2_buf_1

.ends decode
