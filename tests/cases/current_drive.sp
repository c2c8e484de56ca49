.param idrive=0 p_hold=0 p_side=0 cload=0 tdel={tdel}
VHOLD hold 0 'p_hold'
RHOLD {pin}2 hold 1e9
IDRIVE 0 {pin}2 pwl(0 0 'tdel' 0 'tdel+1p' 'idrive')
VSIDE {side_pin}2 0 'p_side'
XDUT2 {ports} {cell}
CLOAD2 {output}2 0 'cload'
.save v({pin}2)
