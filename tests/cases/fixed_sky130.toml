# ==================================================================
# fixed_sky130.toml  SKY130 slice with fixed sizes
# ==================================================================

kit      = "sky130"
columns  = 1
pitch_um = 10.0

# The sizes of the slice before the sizing tool (commit 48245db), kept
# as a configuration with fixed sizes for the tests.
[slice]
sizing    = "fixed"
topology  = "cascode"
cf_units  = 2
cs_units  = 4
ccn_units = 8
ccp_units = 8

[bias]
vref     = 0.60
ibias_ua = 0.10

[sizes]
inv_n   = { model = "nfet_lvt", w = 4.00, l = 1.00 }
inv_p   = { model = "pfet_lvt", w = 0.84, l = 2.00, fingers = 12 }
cas_n   = { model = "nfet_lvt", w = 8.00, l = 2.00 }
cas_p   = { model = "pfet_lvt", w = 8.00, l = 2.00 }
sw_az_n = { model = "nfet_lvt", w = 2.00, l = 0.35, fingers = 2 }
sw_az_p = { model = "pfet_lvt", w = 2.00, l = 0.35, fingers = 2 }
sw_bp_n = { model = "nfet_lvt", w = 1.00, l = 0.35 }
sw_bp_p = { model = "pfet_lvt", w = 1.00, l = 0.35 }
sw_x    = { model = "pfet_lvt", w = 1.00, l = 0.35, fingers = 2 }
sw_rst  = { model = "pfet_lvt", w = 0.84, l = 0.35 }
sw_f2_n = { model = "nfet_lvt", w = 0.42, l = 0.35 }
sw_f2_p = { model = "pfet_lvt", w = 0.42, l = 0.35 }
src_col = { model = "nfet_lvt", w = 0.42, l = 4.00, fingers = 8 }
