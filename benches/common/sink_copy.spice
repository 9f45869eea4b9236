* copy of the if_p sink on the drawn block's nbias and output, whose vdsat the decks print; the block's own
* devices are renumbered by extraction, so their vectors can't be read
egsink sink_gate 0 xdut.nbias 0 1
edsink sink_drain 0 ifp 0 1
xsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
