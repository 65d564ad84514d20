* hp12t__fill_4: no devices; rails and wells only
.subckt hp12t__fill_4 VGND VPWR VPB VNB
.ends
