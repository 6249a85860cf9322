* stand-in: as zin_dc_ends, but the element follows a sinh at P and a tanh at N, so the
* small-signal resistance is largest at zero DC input at P and smallest there at N
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
BP P P1 I = 0.5u * sinh(v(P, P1) / 2.5m)
LP P1 VSS 50u

BN N N1 I = 0.5u * tanh(v(N, N1) / 2.5m)
LN N1 VSS 50u

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
