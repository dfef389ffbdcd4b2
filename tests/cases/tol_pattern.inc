* tt: dark level at the clock 1.1610 V, conversion gain 1.07 uV/e (1.000 of typical)
* ss_cold: dark level at the clock 1.0586 V, conversion gain 1.01 uV/e (0.949 of typical)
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
* drop ss_cold row 0 0.0 189.9
* drop ss_cold row 1 0.0 0.0
* drop ss_cold row 2 0.0 0.0
* drop ss_cold row 3 0.0 57.0
* drop ss_cold row 4 57.0 0.0
* drop ss_cold row 5 113.9 57.0
* drop ss_cold row 6 227.9 57.0
* drop ss_cold row 7 57.0 227.9
* drop ss_cold row 8 23.7 194.6
* drop ss_cold row 9 194.6 23.7
* drop ss_cold row 10 332.4 332.4
* drop ss_cold row 11 332.4 332.4
* drop ss_cold row 12 332.4 161.4
* drop ss_cold row 13 161.4 332.4
* drop ss_cold row 14 128.2 161.4
* drop ss_cold row 15 23.7 194.6
