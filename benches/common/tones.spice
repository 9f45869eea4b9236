* five rf tones at flo plus 20, 64, 136, 212 and 264 MHz, two 50 ohm sources in antiphase
vrfp1 srfp1 0 dc 0 sin(0 {arf} {flo+20e6} {tdrf} 0 0)
vrfp2 srfp2 srfp1 dc 0 sin(0 {arf} {flo+64e6} {tdrf} 0 72)
vrfp3 srfp3 srfp2 dc 0 sin(0 {arf} {flo+136e6} {tdrf} 0 144)
vrfp4 srfp4 srfp3 dc 0 sin(0 {arf} {flo+212e6} {tdrf} 0 216)
vrfp5 srfp5 srfp4 dc 0 sin(0 {arf} {flo+264e6} {tdrf} 0 288)
rrfp srfp5 rfp 50
vrfn1 srfn1 0 dc 0 sin(0 {arf} {flo+20e6} {tdrf} 0 180)
vrfn2 srfn2 srfn1 dc 0 sin(0 {arf} {flo+64e6} {tdrf} 0 252)
vrfn3 srfn3 srfn2 dc 0 sin(0 {arf} {flo+136e6} {tdrf} 0 324)
vrfn4 srfn4 srfn3 dc 0 sin(0 {arf} {flo+212e6} {tdrf} 0 36)
vrfn5 srfn5 srfn4 dc 0 sin(0 {arf} {flo+264e6} {tdrf} 0 108)
rrfn srfn5 rfn 50
