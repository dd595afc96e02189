# Exact relations of the substrate network

This document derives the admittance of the collector–substrate network that Subrix fits, and from it the exact relations on which the method's regressions and its PR flag rest. It is written for engineers who change the method or check its tests, and it assumes the network of the Subrix user guide, section 1. The transcription of the paper lost its equation numbers and most digits, so the relations are derived again here from the circuit. The notation is plain text, with s = jw and w the angular frequency.

## 1. The network admittance

The series branch from c to s is Rcx, then Cjs, then Rsu parallel to Csu.

```text
Z = Rcx + 1/(s Cjs) + Rsu/(1 + s tau_su),        tau_su = Rsu Csu
```

Put the three terms over the common denominator s Cjs (1 + s tau_su).

```text
Z = [ (1 + s tau_su) + s Rcx Cjs (1 + s tau_su) + s Rsu Cjs ] / [ s Cjs (1 + s tau_su) ]
  = [ 1 + s (Rsu Csu + Rcx Cjs + Rsu Cjs) + s^2 Rcx Cjs Rsu Csu ] / [ s Cjs (1 + s tau_su) ]
```

Name the coefficients of the numerator.

```text
Rsux     = Rsu + Rcx
tau_js   = Rsux Cjs + Rsu Csu
tau_xs^2 = Rcx Cjs Rsu Csu
```

Cscp lies in parallel with the branch, so the admittance between c and s is as follows.

```text
Y = s Cscp + 1/Z = s Cscp + s Cjs (1 + s tau_su) / (1 + s tau_js + s^2 tau_xs^2)
```

## 2. The imaginary-part relation

Take the branch admittance Yj = Y − s Cscp. The term s Cscp = j w Cscp has no real part, so Yj = G + jB with G = Re(Y) and B = Im(Y) − w Cscp. Multiply Yj by the denominator and put s = jw, s^2 = −w^2.

```text
(G + jB) (1 - w^2 tau_xs^2 + j w tau_js) = j w Cjs - w^2 Cjs tau_su
```

Expand the left side.

```text
G (1 - w^2 tau_xs^2) - w tau_js B  +  j [ B (1 - w^2 tau_xs^2) + w tau_js G ]
```

Take the imaginary parts of both sides and divide by w.

```text
(B/w) (1 - w^2 tau_xs^2) + tau_js G = Cjs
```

Put in B/w = Im(Y)/w − Cscp and move Cscp to the right side, where Cjs + Cscp = Ctot.

```text
Im(Y)/w - w^2 tau_xs^2 (Im(Y)/w - Cscp) = Ctot - tau_js Re(Y),     Ctot = Cjs + Cscp
```

This holds exactly at every frequency. The second term on the left is the paper's correction capacitance. Without it, Im(Y)/w against Re(Y) is a line with intercept Ctot and slope −tau_js, the compliance line of the lumped branch. The test network-2.3 checks the relation at every grid point on the network formula.

## 3. The real-part relation

Take the real parts of both sides instead.

```text
G (1 - w^2 tau_xs^2) - w tau_js B = -w^2 Cjs tau_su
Re(Y) (1 - w^2 tau_xs^2) = w^2 [ tau_js (Im(Y)/w - Cscp) - Cjs tau_su ]
```

As w falls to 0, Im(Y)/w − Cscp tends to Cjs and tau_js − tau_su = Rsux Cjs, so Re(Y) tends to w^2 Rsux Cjs^2. The conductance vanishes at low frequency while Im(Y)/w levels off to Ctot, and the line returns that level as its intercept without a reading at the lowest frequencies (paper, section Model analysis).

## 4. Ctot against tau_js

Start from tau_js = Rsux Cjs + Rsu Csu and put in Cjs = Ctot − Cscp.

```text
tau_js = Rsux (Ctot - Cscp) + Rsu Csu
Ctot   = tau_js/Rsux + Cscp - Rsu Csu/Rsux
Ctot   = Cz + tau_js/Rsux,        Cz = Cscp - Rsu Csu/Rsux
```

With Cscp, Rcx, Rsu and Csu independent of bias, Ctot(V) against tau_js(V) over the biases is a line of slope 1/Rsux and intercept Cz. Solving the definition of Cz for Csu gives the rule of the Cscp search.

```text
Rsu Csu = Rsux (Cscp - Cz),       Csu = (Cscp - Cz) Rsux / Rsu
```

## 5. The linear form of the corrected regression

Write y = Im(Y)/w, x = Re(Y), c = Cscp and k = Rcx Rsu Csu. Then tau_xs^2 = Rcx Cjs Rsu Csu = k (Ctot − c). Put u = w^2 (y − c) into the imaginary-part relation.

```text
y - k (Ctot - c) u     = Ctot - tau_js x
y - k Ctot u + k c u   = Ctot - tau_js x
y + k c u              = Ctot (1 + k u) - tau_js x
```

For given k and c, the left side is known at each point, and the right side is linear in the two unknowns Ctot and tau_js, with the columns (1 + k u) and (−x). k = 0 gives the plain line of cycle 1 (Subrix user guide, section 4, "Cycle 1, the plain regressions").

## 6. The PR flag on the paper's T-to-Π example

The paper (section A new basis function) shows with a T network how the conventional basis can turn non-positive-real. Take a capacitor c from port 1 to an inner node n, a resistor r from n to port 2 and a capacitor c from n to ground, and write g = 1/r. The node equation at n gives its voltage.

```text
s c (Vn - V1) + g (Vn - V2) + s c Vn = 0
Vn = (s c V1 + g V2) / (2 s c + g)
```

The current into port 1 is I1 = s c (V1 − Vn), which gives y11 (V2 = 0) and y12 (V1 = 0).

```text
y11 = s c (s c + g) / (2 s c + g)
y12 = -s c g / (2 s c + g)
y11 + y12 = s^2 c^2 / (2 s c + g) = s^2 c^2 / (2 s c + 1/r)
```

Put s = jw and multiply by the conjugate of the denominator.

```text
y11 + y12 = -w^2 c^2 (g - 2 j w c) / (g^2 + 4 w^2 c^2)
Re(y11 + y12)   = -w^2 c^2 g / (g^2 + 4 w^2 c^2)
Im(y11 + y12)/w =  2 w^2 c^3 / (g^2 + 4 w^2 c^2)
```

The conductance is negative at every frequency above 0 and tends to −g/4 = −1/(4 r) for w r c much above 1, while Im/w tends to c/2. The paper's figure of this example lost its digits in the transcription, so these limits come from the derivation alone. Basis B takes its real part from y11.

```text
Re(y11) = w^2 c^2 g / (g^2 + 4 w^2 c^2)
```

Re(y11) is the conductance of a driving-point admittance of a passive network, so it is never negative, and basis B stays positive real. The tests ydata-5.1 to ydata-5.5 check the closed forms, the limits at w r c = 1e4, and that the PR flag marks every frequency of basis A and none of basis B.

The PR flag itself marks every frequency where the real part of a basis is negative. The report lists the flagged frequencies of both bases.
