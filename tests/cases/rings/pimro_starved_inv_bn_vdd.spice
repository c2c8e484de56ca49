.include ../../../stages/pimro_starved_inv.spice
* INVN at Vbn, CAPP at Vdd
.subckt pimro_starved_inv_bn_vdd A VBN VGND VNB VPB VPWR Y
X0 A VPWR VBN VGND VNB VPB VPWR Y pimro_starved_inv
.ends pimro_starved_inv_bn_vdd
