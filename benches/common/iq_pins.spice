* enable, high unless a deck sets enlevel=0 after this file; tenable is the time of a rising edge
.param enlevel=1 tenable=1
ven en 0 pwl(0 {enlevel*vdd} {tenable} {enlevel*vdd} {tenable+1n} {vdd})

* test pins from the tester, pad through its own series resistance
vtest test 0 {testlevel*vdd}
vtsel tsel 0 {tsellevel*vdd}
vqsel qsel 0 {qsellevel*vdd}
vtpad tpadforce 0 {tpadforce}
rtpad tpadforce tpad {tpadseries}

* if loads
cifi ifip ifin 2p
rifi ifip ifin 10k
cifq ifqp ifqn 2p
rifq ifqp ifqn 10k

xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn en test tsel qsel tpad vdd 0 madix_iq
