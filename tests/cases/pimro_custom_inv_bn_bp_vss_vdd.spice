* pimro_custom_inv with both devices starved and both switched loads off, each bias level from a generator inside
.include ../../stages/pimro_custom_inv.spice
.include ../../stages/pimro_vbn_gen.spice
.include ../../stages/pimro_vbp_gen.spice
.subckt pimro_custom_inv_bn_bp_vss_vdd A VGND VNB VPB VPWR Y
XVBN VBN VGND VNB VPWR pimro_vbn_gen
XVBP VBP VGND VPB VPWR pimro_vbp_gen
XSTAGE A VGND VPWR VBN VBP VGND VNB VPB VPWR Y pimro_custom_inv
.ends pimro_custom_inv_bn_bp_vss_vdd
