* standin_local.spice    Two-pole gate loops with a gain for each state
* ---------------------------------------------------------------------------

.param gp_gain_rest=4 gp_gain_fall=32 gp_gain_rise=8 gp_pole1=20meg gp_pole2=100meg
.param gn_gain_rest=4 gn_gain_fall=16 gn_gain_rise=8 gn_pole1=30meg gn_pole2=60meg
.param out_gm=300u

.subckt davit_rail VDD VSS INP INN OUT IBIAS T5 T4 T3 T2 T1 T0

* ---------------------------------------------------------------------------
* State
* ---------------------------------------------------------------------------
* The bench holds INP - INN at 0, -1 or 1 V. These weights are 1 in one of
* the three states and 0 in the other two.
BREST  rest  VSS   V = 1 - v(INP,INN)**2
BFALL  fall  VSS   V = v(INP,INN)*(v(INP,INN) - 1)/2
BRISE  rise  VSS   V = v(INP,INN)*(v(INP,INN) + 1)/2

* ---------------------------------------------------------------------------
* Output current
* ---------------------------------------------------------------------------
GOUT   VSS   OUT   INP   INN   {out_gm}

* ---------------------------------------------------------------------------
* GP loop
* ---------------------------------------------------------------------------
* Both sides of the break are 1 kOhm, so the voltage and current loop gains
* differ and T is the return source's gain into the 500 Ohm of the two.
VPGP   gpo   gp    0
RGPO   gpo   VSS   1k
GFT2   VSS   ft2   gpo   VSS   1m
RFT2   ft2   VSS   1k
CFT2   ft2   VSS   {1/(6.2831853072*1k*gp_pole1)}
GXP    VSS   xp    ft2   VSS   1m
RXP    xp    VSS   1k
CXP    xp    VSS   {1/(6.2831853072*1k*gp_pole2)}
BGP    gp    VSS   I = v(xp)*(v(rest)*{gp_gain_rest} + v(fall)*{gp_gain_fall} + v(rise)*{gp_gain_rise})/500
RGP    gp    VSS   1k

* ---------------------------------------------------------------------------
* GN loop
* ---------------------------------------------------------------------------
VPGN   gno   gn    0
RGNO   gno   VSS   1k
GFB2   VSS   fb2   gno   VSS   1m
RFB2   fb2   VSS   1k
CFB2   fb2   VSS   {1/(6.2831853072*1k*gn_pole1)}
GXN    VSS   xn    fb2   VSS   1m
RXN    xn    VSS   1k
CXN    xn    VSS   {1/(6.2831853072*1k*gn_pole2)}
BGN    gn    VSS   I = v(xn)*(v(rest)*{gn_gain_rest} + v(fall)*{gn_gain_fall} + v(rise)*{gn_gain_rise})/500
RGN    gn    VSS   1k

RBIAS  IBIAS VSS   10k
.ends davit_rail
