* RAKTO delay slice

.subckt rakto_slice ta_p ta_n tb_p tb_n pe_p pe_n po_p po_n vctrl vbn VPWR VSS
xcell ta_p ta_n tb_p tb_n vctrl vbn VPWR VSS rakto_dcell
xinterp ta_p ta_n tb_p tb_n pe_p pe_n po_p po_n VSS rakto_interp

* estimated wire loads, plain capacitors until the slice is extracted
* tap: cell output to four resistor heads, next cell and fbbuf input
ctap_p tb_p VSS 5f
ctap_n tb_n VSS 5f
* phase: local stub only, the run to the latch is counted in rakto_capture
cpe_p pe_p VSS 3f
cpe_n pe_n VSS 3f
cpo_p po_p VSS 3f
cpo_n po_n VSS 3f
.ends rakto_slice
