* mock_memcell.spice  ideal state equation for testing the benches
* Not a design: the state integrates V(P)-V(N) at 2000 V/s per volt while S
* is high, clamped to 0.4..1.6 V, and G falls linearly from 0.25 uS to 0.05 uS
* over that range. VDD draws 10 uA at 3.3 V, and IBIAS is a 1 Mohm load.
.subckt memcell P N S VCM VDD VSS IBIAS
Rbias IBIAS VSS 1meg
.param k=2000 xlo=0.4 xhi=1.6 g0=0.05u g1=0.25u
Chold hold VSS 1
Bint VSS hold I = v(S) > 1.65 ? (((v(P,N) > 0) && (v(hold) < xhi)) || ((v(P,N) < 0) && (v(hold) > xlo)) ? k*v(P,N) : 0) : 0
Rleak hold VSS 1e15
Bout P N I = (g1 - (g1 - g0) * (min(max(v(hold), xlo), xhi) - xlo) / (xhi - xlo)) * v(P,N)
Rsup VDD VSS 330k
.ends
