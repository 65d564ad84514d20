* hp12t__fill_2: no devices; rails and wells only
.subckt hp12t__fill_2 VGND VPWR VPB VNB
.ends
