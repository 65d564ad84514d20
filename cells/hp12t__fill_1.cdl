* hp12t__fill_1: no devices; rails and wells only
.subckt hp12t__fill_1 VGND VPWR VPB VNB
.ends
