* 31 tones of 1 mV from 3,100 to 4,900 MHz in 60 MHz steps, schroeder phases
brfp srfp 0 v=1m*(
+ sin(1.947787445e+10*time+0.000000) + sin(1.985486557e+10*time+0.101342) + sin(2.023185669e+10*time+0.405367) +
+ sin(2.060884781e+10*time+0.912075) + sin(2.098583893e+10*time+1.621467) + sin(2.136283004e+10*time+2.533542) +
+ sin(2.173982116e+10*time+3.648301) + sin(2.211681228e+10*time+4.965743) + sin(2.24938034e+10*time+6.485869) +
+ sin(2.287079452e+10*time+8.208678) + sin(2.324778564e+10*time+10.134170) + sin(2.362477675e+10*time+12.262346) +
+ sin(2.400176787e+10*time+14.593205) + sin(2.437875899e+10*time+17.126747) + sin(2.475575011e+10*time+19.862973) +
+ sin(2.513274123e+10*time+22.801882) + sin(2.550973235e+10*time+25.943475) + sin(2.588672347e+10*time+29.287751) +
+ sin(2.626371458e+10*time+32.834710) + sin(2.66407057e+10*time+36.584353) + sin(2.701769682e+10*time+40.536679) +
+ sin(2.739468794e+10*time+44.691689) + sin(2.777167906e+10*time+49.049382) + sin(2.814867018e+10*time+53.609759) +
+ sin(2.852566129e+10*time+58.372818) + sin(2.890265241e+10*time+63.338562) + sin(2.927964353e+10*time+68.506988) +
+ sin(2.965663465e+10*time+73.878098) + sin(3.003362577e+10*time+79.451892) + sin(3.041061689e+10*time+85.228368) +
+ sin(3.078760801e+10*time+91.207529))
brfn srfn 0 v=-v(srfp)
* sources, half the reference a side
rrfp srfp rfp {reference_ohm/2}
rrfn srfn rfn {reference_ohm/2}
