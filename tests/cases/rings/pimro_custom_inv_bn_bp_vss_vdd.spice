.include ../../../stages/pimro_custom_inv.spice
* INVN at Vbn, INVP at Vbp, CAPN at Vss, CAPP at Vdd
.subckt pimro_custom_inv_bn_bp_vss_vdd A VBN VBP VGND VNB VPB VPWR Y
X0 A VGND VPWR VBN VBP VGND VNB VPB VPWR Y pimro_custom_inv
.ends pimro_custom_inv_bn_bp_vss_vdd
