* Rutmix lumped coil and balun models

* Coil: series L and R with a shunt capacitance. The series R is chosen so
* that the Q at the stated frequency f is exactly q, shunt capacitance
* included: Q = w L (1 - w^2 L cp) / R.
.subckt coil a b l=100p f=60g q=10 cp=3f
.param w0 = {2*3.14159265*f}
.param rs = {w0*l*(1 - w0*w0*l*cp)/q}
Lcoil a mid {l}
Rcoil mid b {rs}
Cshunt a b {cp}
.ends coil

* Balun: centre-tapped 1:1 transformer. The primary (p1 hot, p2 cold) couples
* with k to each half of the secondary (s1, ct, s2), and the halves couple
* with kh, so the whole secondary has the primary's inductance. Each winding
* has Q of q at f, and cw is the interwinding capacitance, split between the
* two ends.
.subckt balun p1 p2 s1 s2 ct l=120p f=60g q=10 k=0.8 kh=0.9 cw=10f
.param w0 = {2*3.14159265*f}
.param lh = {l/(2 + 2*kh)}
.param rp = {w0*l/q}
.param rh = {w0*lh*(1 + kh)/q}
Lprimary p1 pm {l}
Rprimary pm p2 {rp}
Lhalf1 s1 h1 {lh}
Rhalf1 h1 ct {rh}
Lhalf2 ct h2 {lh}
Rhalf2 h2 s2 {rh}
Kp1 Lprimary Lhalf1 {k}
Kp2 Lprimary Lhalf2 {k}
Kh Lhalf1 Lhalf2 {kh}
Cwind1 p1 s1 {cw/2}
Cwind2 p2 s2 {cw/2}
.ends balun
