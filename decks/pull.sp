* Resistive pull of the output towards the rail opposite to its driven level: 200 kOhm in a disable run,
* which moves the driven level of ebufn_2 by 2.9% of the supply at ss_100C_1v60 and less at the other
* corners, and the roff of the hold switch in every other run.
VPULL_{pin} PULL_{pin} 0 0
RPULL_{pin} {pin} PULL_{pin} {off}
