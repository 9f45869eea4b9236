* i and q lo, each 0 dBm available from 50 ohm a side, q lagging i by 90 degrees
vloip sloip 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 0)
vloin sloin 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 180)
vloqp sloqp 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 270)
vloqn sloqn 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 90)
rloip sloip loip 50
rloin sloin loin 50
rloqp sloqp loqp 50
rloqn sloqn loqn 50
