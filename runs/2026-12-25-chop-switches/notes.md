# Design notes from the chopper switches

## Minimum-length input switches are the weakest at mid-supply

At ss, 1.14 V and 0 C a 1u/0.13u NMOS with its source at 0.57 V measured 58 kohm, against 12.6 kohm at L 0.25u and 10.7 kohm at L 0.35u. The short device's threshold, raised further by the body effect, leaves it almost off at mid-supply. The input switch's NMOS is therefore 0.25u long, which gives the most conductance per unit of gate current, and its PMOS is 0.18u long for the same reason at VDD - 0.2 V. The figures come from a sizing sweep of single devices that was not kept.

## Dummies double the input switch's gate current

With half-size dummies on both sides, a 4u/0.25u NMOS switch and a 24u/0.13u PMOS drew 4.2 nA out of the in pin at 0.2 V at ff_hot against the 5 nA limit. An operating point put 3.15 of the 3.96 nA held current in the on switch and in the two NMOS dummies that are on with it, one on each side. The NMOS went down to 3.5u and the PMOS became 18u/0.18u, which keeps the mid-supply conductance with less gate current, and the worst running current fell to 3.60 nA with 1.80 kohm at ss_cold. Dummies on one side only would have cut the current to 3.2 nA, but they raised the gate split and the charge per period by about 60%.

## Fold switch drop over 3 mV when slow and hot

A 30u/0.13u PMOS fold switch dropped 2.1 mV at ss_cold but 3.11 mV at ss, 1.14 V and 70 C, where the mobility falls while the cascode current rises to 25.8 uA. The PMOS switches went to 40u and the NMOS to 20u, which gives 2.33 mV at that case and no more than 2.21 mV in any other case run.

## Fold nodes dipped 99 mV at each edge

Without dummies in chopfold, nd1 fell by 99 mV at tt when a PMOS switch turned on, against chop_fold_dip's 100 mV. The turning-on switch's gate edge couples straight onto the fold node, and the turning-off switch's opposite edge comes an overlap later, so shortening the overlap from 10 to 2 ns changed nothing. Half-size dummies on the complementary lines on both sides of every fold switch cancel each edge as it happens, and the swing fell to 22 mV at every corner.

## Held copies disturbed through a shared output node

The first charge bench fed the held chopin copies' inn from the same 100 ohm and 10 pF node as the clocked copy. The clocked copy's edges reached the held copies' in pins through the pairs' gate capacitance and showed as 0.45 nA of false static current at tt. Each copy now has its own output stand-in.

## Operating point lost with a very small abstol

With abstol 1e-15 and chgtol 1e-18 the charge bench's operating point failed at gmin and source stepping, and ngspice went on from a transient operating point for 12 minutes before the run was stopped. The default tolerances with reltol 1e-5 converge at once.
