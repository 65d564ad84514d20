# netgen batch: LVS of a merged block. Environment: LAY (Magic extraction, spice), REF
# (OpenROAD's power-aware Verilog), CDL (every cell's hand-written CDL, concatenated),
# TOP, RPT. The cells compare against their CDL, not against anything from the layout.
set lay [readnet spice $::env(LAY)]
set ref [readnet verilog $::env(REF)]
readnet spice $::env(CDL) $ref
lvs "$lay $::env(TOP)" "$ref $::env(TOP)" $::env(NETGEN_SETUP) $::env(RPT) -json
