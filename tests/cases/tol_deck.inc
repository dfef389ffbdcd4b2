* logic loaded by d_cosim, here this file as a stand-in
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/tests/cases/tol_deck.inc"] delay=1n
R1 a 0 1k
