# Taps: hp12t__tap_1 is the library's only well and substrate tie. The kit's latch-up rules
# LU.2 and LU.3 want every n-diffusion within 15 um of a p-tap and every p-diffusion within
# 15 um of an n-tap; a tap every 14 um in every row keeps any diffusion within about 7 um
# of one in its own row (the sky130hd platform uses the same distance).
tapcell -distance 14 -tapcell_master hp12t__tap_1
