* hp12t__tap_1: well and substrate ties only; the wells are the rails' nets
.subckt hp12t__tap_1 VGND VPWR
.ends
