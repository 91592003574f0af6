Design notes
============

Each design failure met while building the first circuit, with its cause and the fix.
Figures are from the run named beside them. "Scratch harness" means a deck outside the
repository that drives one block from ideal sources, and such figures are not sign-off
figures.

Sampler
-------

- **Junction diodes stall the transient.** The kit's p-well to deep n-well diode model
  has a near-zero series resistance, and every transient with it stopped on "timestep
  too small". The diodes are left out of fesk_bootstrap, and the stress bench computes
  those junction biases from the node voltages instead.
- **Hold injection.** With a bare S1, B dropped 160 mV in hold (scratch harness, tt). A
  dummy switch on phi1b next to S1 brought the common-mode step to 53 to 66 mV over the
  corners, which is more than the plan's 20 to 45 mV, so VCMI is set for the held level.
- **Bottom-plate undershoot.** The boost capacitor's bottom plate dipped to -0.52 V at
  track start and put 2.22 V on the device that starts the gate rise. A narrower
  pull-down, a wider recharge PMOS and a 200 fF MIM on the bottom plate reduced the dip
  to -23 mV, at the cost of a slower gate rise (535 ps at ss_hot).
- **Minimum length.** pfet_01v8_lvt has a 0.35 um minimum length in this kit. A shorter
  device gives "could not find a valid modelname".

Follower, trim DAC and bias
---------------------------

- **Negative phase margin in hold.** The first follower showed -2 degrees
  (differential, 1 pF) in the held state. B floats in hold, so M1's gate capacitance
  against Cs cut M1's effective gm by 40%, and gm2 was above gm1. M1 became shorter and
  narrower (L = 0.65 um), M2 a weak low-threshold device, and 3.2 pF of MIM at X
  overdamps the loop. The ``stability`` bench now gives 70 to 75 degrees at every
  corner.
- **Gain droop.** At L = 0.35 to 0.5 um M1's intrinsic gain was only 11 to 22, which
  showed in the follower's gain. L = 0.65 um fixed it.
- **Noise.** The first cut gave 298 uVrms against 250. Noise of the current sources at X
  is referred to the output through 1/gm1. The shift current went from 30 to 10 uA, M1
  got more current and M2 became narrower, which gave 230 uVrms (``noise`` at tt).
  Doubling I1's overdrive saved another 5 uV but cost 70 mV at the top of the B window,
  so it was reverted.
- **Model bin.** nfet_01v8 at L = 2 um with a total width of 5 to 7 um stops ngspice
  with "Pclm is not positive". The DAC units are therefore single devices with ``mult``,
  so the units of one bit share one mismatch draw.
- **VCMI did not follow the supply.** A plain avdd - I R level made the top edge of the
  window fail by 60 mV at ff_hot. VCMI now comes from a divider around the M1 replica.
  The divider drew 45 uA in power-down, so a switch opens it there, and that switch was
  widened because its 640 ohm moved VCMI by 43 mV.
- **Trim step too large in the macro.** The DAC gave 0.725 mV a code in the scratch
  harness, where B is driven, but 0.83 mV in the ``offset`` bench, where B floats in
  hold (tt, whole macro). The unit was narrowed from 1.68 to 1.47 um, for 0.75 mV.

Calibration
-----------

- **Trimmed offset above 2 mV in one mismatch sample.** The first ``offset`` run at tt
  with 8 mismatch samples gave trimmed offsets of 0.59 to 2.52 mV. The parked offset
  agrees with the held one, so park itself is sound (R4). The comparator's offset was up
  to 11 mV, above its 7 mV budget, and its trip points with and without the swap were
  not symmetric (the two search results summed to -0.3 to -3.4 mV instead of 0), so the
  average did not cancel it. A larger offset also widens the codes' curvature residue.
