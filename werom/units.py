"""Internal units: kOhm, fF, nH, ps, mS, mA and V, so that R*C and L/R come out in ps."""

OHM = 1e-3
KOHM = 1.0
FARAD = 1e15
PF = 1e3
FF = 1.0
HENRY = 1e9
NH = 1.0
SECOND = 1e12
NS = 1e3
PS = 1.0
