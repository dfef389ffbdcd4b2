* Photocurrents of the step pattern, written by benches/pattern.py calibrate (generated file).
* Dark level at the clock 1.1580 V at typical.
XPDA0 SNA0 0 photodiode current=0.0000e+00
XPDA1 SNA1 0 photodiode current=0.0000e+00
XPDA2 SNA2 0 photodiode current=0.0000e+00
XPDA3 SNA3 0 photodiode current=1.7931e-09
XPDA4 SNA4 0 photodiode current=1.7931e-09
XPDA5 SNA5 0 photodiode current=1.7931e-09
XPDA6 SNA6 0 photodiode current=1.7931e-09
XPDA7 SNA7 0 photodiode current=0.0000e+00
XPDA8 SNA8 0 photodiode current=0.0000e+00
XPDA9 SNA9 0 photodiode current=0.0000e+00
XPDA10 SNA10 0 photodiode current=3.0024e-09
XPDA11 SNA11 0 photodiode current=3.0024e-09
XPDA12 SNA12 0 photodiode current=3.0024e-09
XPDA13 SNA13 0 photodiode current=1.1929e-09
XPDA14 SNA14 0 photodiode current=3.0024e-09
XPDA15 SNA15 0 photodiode current=3.0024e-09
XPDB0 SNB0 0 photodiode current=1.7931e-09
XPDB1 SNB1 0 photodiode current=0.0000e+00
XPDB2 SNB2 0 photodiode current=0.0000e+00
XPDB3 SNB3 0 photodiode current=0.0000e+00
XPDB4 SNB4 0 photodiode current=1.7931e-09
XPDB5 SNB5 0 photodiode current=1.7931e-09
XPDB6 SNB6 0 photodiode current=0.0000e+00
XPDB7 SNB7 0 photodiode current=1.7931e-09
XPDB8 SNB8 0 photodiode current=0.0000e+00
XPDB9 SNB9 0 photodiode current=1.7931e-09
XPDB10 SNB10 0 photodiode current=3.0024e-09
XPDB11 SNB11 0 photodiode current=3.0024e-09
XPDB12 SNB12 0 photodiode current=1.1929e-09
XPDB13 SNB13 0 photodiode current=3.0024e-09
XPDB14 SNB14 0 photodiode current=1.1929e-09
XPDB15 SNB15 0 photodiode current=3.0024e-09
