* Resistive pull of the output towards the rail opposite to its driven level. 200 kOhm moves the driven
* level of ebufn_2 by 2.9% of the supply at ss_100C_1v60 and less at the other corners.
.param p_pull=0
VPULL PULL 0 'p_pull'
RPULL {pin} PULL 200k
