* enable, high unless a deck sets enlevel=0 after this file; tenable is the time of a rising edge
.param enlevel=1 tenable=1
ven en 0 pwl(0 {enlevel*vdd} {tenable} {enlevel*vdd} {tenable+1n} {vdd})

* test pins from the tester, pad through its own series resistance
vtest test 0 {testlevel*vdd}
vtsel tsel 0 {tsellevel*vdd}
vtpad tpadforce 0 {tpadforce}
rtpad tpadforce tpad {tpadseries}

* if load
cif ifp ifn 2p
rif ifp ifn 10k

xdut rfp rfn lop lon ifp ifn en test tsel tpad vdd 0 madix
