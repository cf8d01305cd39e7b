* slewing.sp    Large steps and 200 MHz kicks at a 0.1 ns step limit
* ---------------------------------------------------------------------------

.include ../spice/davit_rail.spice
.param vdd=3.3
.param low=0.2 high={vdd-0.2} mid={vdd/2}

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Each step has a 1 ns edge. The 1 V steps are held 400 ns; the full-range
* and 2 V steps slew for up to 200 ns at the slow corners, so they are held
* 600 ns, which leaves their last 200 ns as far from the edge as a 1 V
* step's. The moves between groups of steps are 100 ns ramps, slower than
* the buffer's slew, followed by 100 ns at rest, so that they are not steps
* themselves and every step and kick starts from a settled output.
.param edge=1n hold=400n long=600n ramp=100n rest=100n burst=50n
.param period={edge+hold} wide={edge+long} move={ramp+rest}

* Full range and 1 V at 0.2 V
.param t1=200n t2={t1+wide} t3={t2+wide} t4={t3+period}

* 2 V and 1 V about mid-supply, 1 V at VDD - 0.2 V
.param r1={t4+period}  t5={r1+move}  t6={t5+wide}
.param r2={t6+wide}    t7={r2+move}  t8={t7+period}
.param r3={t8+period}  t9={r3+move}  t10={t9+period}

* Kicks at VDD - 0.2 V, mid-supply and 0.2 V
.param r4={t10+period} k1={r4+move}
.param r5={k1+burst+hold} k2={r5+move}
.param r6={k2+burst+hold} k3={r6+move}
.param stop={k3+burst+hold}

* ---------------------------------------------------------------------------
* Supply, reference and trim at mid-code
* ---------------------------------------------------------------------------
VDD    vdd   0     {vdd}
IBIAS  vdd   ibias 10u
xdut   vdd 0 inp out out ibias vdd 0 0 0 0 0 davit_rail

* ---------------------------------------------------------------------------
* Steps through 1 kOhm
* ---------------------------------------------------------------------------
VIN    src   0     pwl(0 {low}
+                      {t1}  {low}     {t1+edge}  {high}
+                      {t2}  {high}    {t2+edge}  {low}
+                      {t3}  {low}     {t3+edge}  {low+1}
+                      {t4}  {low+1}   {t4+edge}  {low}
+                      {r1}  {low}     {r1+ramp}  {mid-1}
+                      {t5}  {mid-1}   {t5+edge}  {mid+1}
+                      {t6}  {mid+1}   {t6+edge}  {mid-1}
+                      {r2}  {mid-1}   {r2+ramp}  {mid-0.5}
+                      {t7}  {mid-0.5} {t7+edge}  {mid+0.5}
+                      {t8}  {mid+0.5} {t8+edge}  {mid-0.5}
+                      {r3}  {mid-0.5} {r3+ramp}  {high-1}
+                      {t9}  {high-1}  {t9+edge}  {high}
+                      {t10} {high}    {t10+edge} {high-1}
+                      {r4}  {high-1}  {r4+ramp}  {high}
+                      {r5}  {high}    {r5+ramp}  {mid}
+                      {r6}  {mid}     {r6+ramp}  {low}
+                      {stop} {low})
RSRC   src   inp   1k
CLOAD  out   0     5p

* ---------------------------------------------------------------------------
* Kicks of ten cycles of 3 mA at 200 MHz
* ---------------------------------------------------------------------------
* Each burst is a sine and a second one, started ten periods later in
* antiphase, which cancels it from then on.
IKICK1 0     kick  sin(0  3m 200meg {k1})
IEND1  0     kick  sin(0 -3m 200meg {k1+burst})
IKICK2 0     kick  sin(0  3m 200meg {k2})
IEND2  0     kick  sin(0 -3m 200meg {k2+burst})
IKICK3 0     kick  sin(0  3m 200meg {k3})
IEND3  0     kick  sin(0 -3m 200meg {k3+burst})
VKICK  kick  out   0

.save v(out) v(src) i(vkick)
.tran 0.1n {stop} 0 0.1n

.control
set num_threads=1
run

* Steps and kicks are found and measured by davit/slewing.py.
write slewing.raw v(out) v(src) i(vkick)
.endc
.end
