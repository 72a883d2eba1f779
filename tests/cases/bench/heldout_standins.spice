* Stand-in cells for tests/bench/test_heldout.py, with the ports of the four central cells and delays
* that are known in closed form. Each input counts as high above half the supply, and the cell's logic sets
* a target level at once. The output then moves towards the target by a current into its load,
* i + k max(t - dead, 0), where t is the time since the target switched, in ns. The test sets i, k and dead
* (in ns) for each cell and output edge as global parameters: inv_irise, inv_krise, inv_drise, inv_ifall,
* inv_kfall, inv_dfall, and likewise xnor_, xor_ and cmux_.
* With k = 0 the delay after the input's 50 % point is C vdd / (2 i), exactly linear in the load C.
* With i = 0 it is dead + sqrt(C vdd / (k 1e9)), which bends. With i = 0 and k = 0 the edge never comes.

* The output stage. hold keeps the target's DC level, so clock counts the ns since the target left it.
.subckt heldout_drive target y vpwr irise=0 krise=0 drise=0 ifall=0 kfall=0 dfall=0
Rhold target hold 1e12
Chold hold 0 1
Bclock 0 clock I = 1e-3 * abs(v(target) - v(hold)) / v(vpwr)
Cclock clock 0 1p
Rclock clock 0 1e12
Bout 0 y I = tanh((v(target) - v(y)) / 1e-3) * (u(v(target) - v(hold)) * (irise + krise * max(v(clock) - drise, 0))
+ + u(v(hold) - v(target)) * (ifall + kfall * max(v(clock) - dfall, 0)))
* Settles the DC state where the current is 0, and is far too weak to move the output within a run
Rdc y target 1e12
.ends

.subckt wc_inv_2 A Y VGND VNB VPB VPWR
Bt t VGND V = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 1e-3))
Xout t Y VPWR heldout_drive irise={inv_irise} krise={inv_krise} drise={inv_drise}
+ ifall={inv_ifall} kfall={inv_kfall} dfall={inv_dfall}
.ends

.subckt wc_xnor2_tg A B Y VGND VNB VPB VPWR
Ba ah VGND V = 0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 1e-3)
Bb bh VGND V = 0.5 + 0.5 * tanh((v(B) - 0.5 * v(VPWR)) / 1e-3)
Bt t VGND V = v(VPWR) * (v(ah) * v(bh) + (1 - v(ah)) * (1 - v(bh)))
Xout t Y VPWR heldout_drive irise={xnor_irise} krise={xnor_krise} drise={xnor_drise}
+ ifall={xnor_ifall} kfall={xnor_kfall} dfall={xnor_dfall}
.ends

.subckt wc_xor2_tg A B Y VGND VNB VPB VPWR
Ba ah VGND V = 0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 1e-3)
Bb bh VGND V = 0.5 + 0.5 * tanh((v(B) - 0.5 * v(VPWR)) / 1e-3)
Bt t VGND V = v(VPWR) * (v(ah) * (1 - v(bh)) + (1 - v(ah)) * v(bh))
Xout t Y VPWR heldout_drive irise={xor_irise} krise={xor_krise} drise={xor_drise}
+ ifall={xor_ifall} kfall={xor_kfall} dfall={xor_dfall}
.ends

* PB is not read: the deck holds it at the complement of P
.subckt wc_cmux_tg A CI P PB Y VGND VNB VPB VPWR
Ba ah VGND V = 0.5 + 0.5 * tanh((v(A) - 0.5 * v(VPWR)) / 1e-3)
Bc ch VGND V = 0.5 + 0.5 * tanh((v(CI) - 0.5 * v(VPWR)) / 1e-3)
Bp ph VGND V = 0.5 + 0.5 * tanh((v(P) - 0.5 * v(VPWR)) / 1e-3)
Bt t VGND V = v(VPWR) * (v(ph) * v(ch) + (1 - v(ph)) * v(ah))
Xout t Y VPWR heldout_drive irise={cmux_irise} krise={cmux_krise} drise={cmux_drise}
+ ifall={cmux_ifall} kfall={cmux_kfall} dfall={cmux_dfall}
.ends
