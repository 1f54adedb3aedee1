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
* the inner nets that the benches' start hints name, each on 1 Tohm
Rnvbp vbp VSS 1e12
Rntw tw VSS 1e12
Rntf tf VSS 1e12
Rnfa fa VSS 1e12
Rne1 e1 VSS 1e12
Rne2 e2 VSS 1e12
Rne3 e3 VSS 1e12
Rnvc vc VSS 1e12
Rnvg vg VSS 1e12
Rnsm sm VSS 1e12
Rns1 s1 VSS 1e12
Rns2 s2 VSS 1e12
Rna a VSS 1e12
Rnb b VSS 1e12
Rnd1 d1 VSS 1e12
Rnd2 d2 VSS 1e12
Rnz z VSS 1e12
Rnm m VSS 1e12
Rnf f VSS 1e12
Rnsb sb VSS 1e12
.ends
