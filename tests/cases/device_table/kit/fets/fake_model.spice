* BSIM4 card of the fake nfet, mostly defaults
.model fake_nmos nmos level=54 version=4.5
+ toxe=4.1e-9 vth0=0.45 u0=0.03 rsh={fake_rsh} rdsmod=0 rbodymod=1 permod=1 capmod=2 xpart=0
+ cgdo=2.4e-10 cgso=2.4e-10 cgbo=1e-13 cjs=1e-3 cjsws=4e-11 cjswgs=2.4e-10 mjs=0.44 mjswgs=0.8 pbs=0.73 pbswgs=0.95
+ njs=1.3
