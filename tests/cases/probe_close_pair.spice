* two 1 fF stubs off port P on arms of 1 kohm and 999.99996 ohm, so the decay
* rates 1e12/s and 1.00000004e12/s lie 2e-8 of rate plus shift apart; the first
* Lanczos run meets its Ritz bound after one step and refines onto the faster
.subckt probe_close_pair P VNB
R1 P P.n1 1k
R2 P P.n2 999.99996
C1 P.n1 VNB 1f
C2 P.n2 VNB 1f
.ends
