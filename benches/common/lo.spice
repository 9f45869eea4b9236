* lo, 0 dBm available from 50 ohm each side
vlop slop 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 0)
vlon slon 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 180)
rlop slop lop 50
rlon slon lon 50
