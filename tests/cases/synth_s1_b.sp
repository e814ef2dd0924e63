* Synthetic device for gate S1 (the specification, section 5.1), case b: nfet, theta2 > 0 (values like the kit's nfet_01v8 0.65/0.15).
*
* The drain current of the Y-function document ("Extraction des paramètres électriques sur
* les transistors CMOS de technologies avancées", section 2.1, equation 1):
*
*   ID = beta VDS x / (1 + theta1 x + theta2 x^2)
*
* with x = VG - Vth in strong inversion. So that ID and its derivatives exist down to VG = 0,
* x is replaced by the smooth join
*
*   x_eff = s ln(1 + exp(u/s)),   u = pol VGS - Vth(T),   s = nsub k T / q
*
* which is u in strong inversion (it exceeds u by s ln(1 + exp(-u/s)): 0.23 mV at u = 0.3 V
* for nsub = 1.5 at 150 C, less for smaller nsub or T) and s exp(u/s) in weak inversion: an exponential subthreshold current with slope factor nsub
* (nsub ln(10) kT/q per decade: 77 mV at 25 C for nsub = 1.3), as a MOSFET's.
* Temperature enters through the circuit temperature `temper` (C):
*   Vth(T)  = vth0 + kvt (T - 25)
*   beta(T) = beta0 ((T + 273.15) / 298.15)^(-bex)
* theta1 and theta2 do not depend on T. pol = 1 for an n device, -1 for a p device (VG and
* VD negative with respect to source; the current then flows from source to drain).
* w and l are taken so that the deck's instance line is the same as a kit device's; they do
* not enter the current. The S1 test reads the parameters of the subcircuit line below as
* the truth. The drain current is one B current source from d to s, written with two
* .func definitions (x_eff and equation 1).
.subckt synth_s1_b d g s b pol=1 w=0.65 l=0.15 vth0=0.78 kvt=-0.7e-3 beta0=1.1e-3 bex=1.6
+ th1=0.49 th2=0.14 nsub=1.4
.func xeff(vgs, t) {nsub * 8.617333262e-5 * (t + 273.15)
+ * ln(1 + exp((pol * vgs - vth0 - kvt * (t - 25)) / (nsub * 8.617333262e-5 * (t + 273.15))))}
.func eq1(x, vds, t) {beta0 * pow((t + 273.15) / 298.15, -bex) * vds * x / (1 + th1 * x + th2 * x * x)}
Bd d s I = eq1(xeff(V(g,s), temper), V(d,s), temper)
.ends synth_s1_b
