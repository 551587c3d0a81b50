# Design notes

Each entry is a design attempt that failed, with its cause and the fix that replaced it.

## Coil model with opposing halves
The first bench coil gave the tank a differential inductance of 38 nH, and no code would oscillate.
Cause: the second half was written from the tank node to the tap, so its mutual inductance subtracted
(L(1 − k) instead of L(1 + k)). Fix: both halves are written in the winding's direction, tap to end
for the second half, which gives 726 nH end to end.

## Many-finger devices on the tank
A varactor drawn as one 2040 um device with 68 fingers showed a Q of 8 at 100 MHz, and a pair drawn
with 32 fingers lost two thirds of its negative conductance at 100 MHz. Cause: the kit's model does not
scale the gate and well resistance down with the finger count, so a many-finger device carries the
loss of one finger's resistance over its whole capacitance. Fix: every tank device is a one-finger
unit repeated with m (varactor 5 um × 1 um × 408, Q 620 at vtune 0.3 V; pair units 10 um × 0.45 um),
which keeps the conductance flat to 100 MHz.

## Varactor channel length
The plan's 2 um channel gives Cmax/Cmin of 3.7 but a channel Q that falls as L² near the inversion
edge. Fix: 1 um (ratio 3.4), with 2040 um per side for ΔC of 6.7 pF. The capacitance budget absorbs
the larger Cmin (2.8 pF against 2.2 pF) because the core came in below its 1.2 pF.

## Bank: grounded switch per side
Plain grounded switches could not meet Q ≥ 100 at 40 MHz within 0.6 pF off. Cause: the hv nMOS
Ron·Coff is about 0.45 ps, and the MIM's bottom plate adds about 16 fF per unit. Fix: a bridge nMOS
between each bit's two drains, which halves the off capacitance at equal Q, with weak grounded switches
only for the DC level.

## Bank: fast drain collapse
With 8 um per LSB grounded switches, the change from code 0 to 15 kicked the tank's common mode by
1.17 V. Cause: the drains collapse within a few ns once the gate crosses threshold. Fix: long-L weak
grounded switches (4 um long), 37 mV.

## Bank: precharge kick
A precharge pMOS gated by the fast bit edge kicked the common mode by 197 mV. Cause: a milliampere
current step into the tank. Fix: gate it from the slowed switch gate with L of 1 um: 38 mV, and the
drain still reaches 98.6% of vdd in 250 ns.

## Bank: off-drain holder
An rhigh resistor, or a pMOS with its gate at vss, loaded the tank with 1.5 to 3 uS per drain, since
a distributed RC line's loss does not fall with its length. Fix: a diode-connected weak pMOS returned
to the bit's complement, about 5 nS and 1.2 fF. The drain then rests 0.17 V below vdd (0.34 V at slow
and cold) once the precharge has leaked away, still well reverse-biased.
