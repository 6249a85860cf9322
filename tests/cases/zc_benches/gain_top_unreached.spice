* stand-in: a one-pole P path with a diode-like element of 50 mV / (0.36 uA + I) and 15 fF,
* so the pole is at 2.1 MHz at -0.35 uA, 76 MHz at zero and 151 MHz at +0.35 uA, where the
* gain has not fallen by 3 dB at 100 MHz; N is an ordinary one-pole path
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 10
FA VSS A VSP 1
BA A VSS I = 0.36u * (exp(v(A) / 50m) - 1)
CA A VSS 15f
GZP VSS Z A VSS 7.2u
GZCP VSS ZC A VSS 7.2u

VSN N N1 0
RN N1 VSS 100
FB VSS B VSN 1
RB B VSS 20k
CB B VSS 2.5p
GZN Z VSS B VSS 50u
GZCN ZC VSS B VSS 50u

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
