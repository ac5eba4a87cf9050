* bank code lines through 100 ohm, from the parameter code
* decks step it with alterparam and reset
.param code=0
vc0 s0 0 dc {vdd*(code - 2*floor(code/2))}
vc1 s1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 s2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 s3 0 dc {vdd*floor(code/8)}
rc0 s0 code0 100
rc1 s1 code1 100
rc2 s2 code2 100
rc3 s3 code3 100
.csparam vsupply={vdd}
