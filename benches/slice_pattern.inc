* Photocurrents of the step pattern, written by benches/pattern.py calibrate (generated file).
* tt: dark level at the clock 1.1922 V, conversion gain 1.07 uV/e (1.000 of typical)
* ss_cold: dark level at the clock 1.0818 V, conversion gain 1.01 uV/e (0.949 of typical)
* ff_hot: dark level at the clock 1.2744 V, conversion gain 1.10 uV/e (1.034 of typical)
* Drops in mV at each corner (A, B), read by pattern.py check.
* corner tt temp 27
* drop tt row 0 0.0 200.0
* drop tt row 1 0.0 0.0
* drop tt row 2 0.0 0.0
* drop tt row 3 0.0 60.0
* drop tt row 4 60.0 0.0
* drop tt row 5 120.0 60.0
* drop tt row 6 240.0 60.0
* drop tt row 7 60.0 240.0
* drop tt row 8 25.0 205.0
* drop tt row 9 205.0 25.0
* drop tt row 10 350.0 350.0
* drop tt row 11 350.0 350.0
* drop tt row 12 350.0 170.0
* drop tt row 13 170.0 350.0
* drop tt row 14 135.0 170.0
* drop tt row 15 25.0 205.0
* corner ss_cold temp -40
* drop ss_cold row 0 0.0 189.8
* drop ss_cold row 1 0.0 0.0
* drop ss_cold row 2 0.0 0.0
* drop ss_cold row 3 0.0 56.9
* drop ss_cold row 4 56.9 0.0
* drop ss_cold row 5 113.9 56.9
* drop ss_cold row 6 227.8 56.9
* drop ss_cold row 7 56.9 227.8
* drop ss_cold row 8 23.7 194.6
* drop ss_cold row 9 194.6 23.7
* drop ss_cold row 10 332.3 332.3
* drop ss_cold row 11 332.3 332.3
* drop ss_cold row 12 332.3 161.4
* drop ss_cold row 13 161.4 332.3
* drop ss_cold row 14 128.1 161.4
* drop ss_cold row 15 23.7 194.6
* corner ff_hot temp 85
* drop ff_hot row 0 0.0 207.1
* drop ff_hot row 1 0.0 0.0
* drop ff_hot row 2 0.0 0.0
* drop ff_hot row 3 0.0 61.2
* drop ff_hot row 4 61.2 0.0
* drop ff_hot row 5 123.5 61.2
* drop ff_hot row 6 249.0 61.2
* drop ff_hot row 7 61.2 249.0
* drop ff_hot row 8 25.3 212.3
* drop ff_hot row 9 212.3 25.3
* drop ff_hot row 10 364.2 364.2
* drop ff_hot row 11 364.2 364.2
* drop ff_hot row 12 364.2 175.7
* drop ff_hot row 13 175.7 364.2
* drop ff_hot row 14 139.2 175.7
* drop ff_hot row 15 25.3 212.3
XPDA0 SNA0 0 photodiode current=0.0000e+00
XPDA1 SNA1 0 photodiode current=0.0000e+00
XPDA2 SNA2 0 photodiode current=0.0000e+00
XPDA3 SNA3 0 photodiode current=0.0000e+00
XPDA4 SNA4 0 photodiode current=5.0724e-10
XPDA5 SNA5 0 photodiode current=1.0161e-09
XPDA6 SNA6 0 photodiode current=2.0392e-09
XPDA7 SNA7 0 photodiode current=5.0724e-10
XPDA8 SNA8 0 photodiode current=2.1118e-10
XPDA9 SNA9 0 photodiode current=1.7400e-09
XPDA10 SNA10 0 photodiode current=2.9841e-09
XPDA11 SNA11 0 photodiode current=2.9841e-09
XPDA12 SNA12 0 photodiode current=2.9841e-09
XPDA13 SNA13 0 photodiode current=1.4414e-09
XPDA14 SNA14 0 photodiode current=1.1435e-09
XPDA15 SNA15 0 photodiode current=2.1118e-10
XPDB0 SNB0 0 photodiode current=1.6973e-09
XPDB1 SNB1 0 photodiode current=0.0000e+00
XPDB2 SNB2 0 photodiode current=0.0000e+00
XPDB3 SNB3 0 photodiode current=5.0724e-10
XPDB4 SNB4 0 photodiode current=0.0000e+00
XPDB5 SNB5 0 photodiode current=5.0724e-10
XPDB6 SNB6 0 photodiode current=5.0724e-10
XPDB7 SNB7 0 photodiode current=2.0392e-09
XPDB8 SNB8 0 photodiode current=1.7400e-09
XPDB9 SNB9 0 photodiode current=2.1118e-10
XPDB10 SNB10 0 photodiode current=2.9841e-09
XPDB11 SNB11 0 photodiode current=2.9841e-09
XPDB12 SNB12 0 photodiode current=1.4414e-09
XPDB13 SNB13 0 photodiode current=2.9841e-09
XPDB14 SNB14 0 photodiode current=1.4414e-09
XPDB15 SNB15 0 photodiode current=1.7400e-09
