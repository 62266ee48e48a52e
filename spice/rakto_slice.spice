* RAKTO delay slice

.subckt rakto_slice ta_p ta_n tb_p tb_n pe_p pe_n po_p po_n vctrl vbn VPWR VSS
xcell ta_p ta_n tb_p tb_n vctrl vbn VPWR VSS rakto_dcell
xinterp ta_p ta_n tb_p tb_n pe_p pe_n po_p po_n VSS rakto_interp
.ends rakto_slice
