tolerance bench deck (test input)

.include tol_deck.inc

.option reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear

V1 a 0 {vdd}
.tran 5n 1u 0 50n
.meas tran bit1 find v(a) at=0.9u
.end
