* test pins from the tester, pad through its own series resistance
vtest test 0 {testlevel*vdd}
vtsel tsel 0 {tsellevel*vdd}
vtpad tpadforce 0 {tpadforce}
rtpad tpadforce tpad {tpadseries}

* lo, 0 dBm available from 50 ohm each side
vlop slop 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 0)
vlon slon 0 dc 0 sin(0 {alo} {flo} {tdlo} 0 180)
rlop slop lop 50
rlon slon lon 50

* if load
cif ifp ifn 2p
rif ifp ifn 10k

xdut rfp rfn lop lon ifp ifn test tsel tpad vdd 0 madix
