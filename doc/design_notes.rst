Design notes
============

Each entry is a failure met while designing the driver, with its cause and the
fix. Figures are from the schematic at the tt corner unless the entry says
otherwise, and name the bench that made them.

One cascode instance rolled off near 2 GHz
------------------------------------------

A single 8 mm ``sg13_hv_nmos`` instance (``w=8000u ng=800``) under the common-source
device passed only 15 mA of fundamental current at 2.45 GHz for a 0.6 V gate
swing, against 54 mA at 245 MHz. Driven alone at its source with the same
waveform, the device gave 24 mA at 2.45 GHz and 91 mA at 245 MHz, and even its dc
current fell from 65 mA to 34 mA. At idle its drain also showed 21 mS of loss at
2.45 GHz.

Cause: the kit's HV model card gives every instance a fixed gate resistance
(``rgo = 35``), which is not divided among the fingers. With the 10 pF or so of
gate capacitance of an 8 mm device that places a pole near 0.5 GHz, so the
cascode gate is no ac ground inside the model.

Fix: the cascode is built as 16 units of 500 um (``ng=50``, 10 um fingers), the
unit array that the layout draws anyway. Eight units in parallel already passed
83 mA at 2.45 GHz, and the 16-unit stack passes 49 mA for the 0.6 V swing. The
drain loss fell to 6 mS and the drain capacitance rose to 3.3 pF, since Cgd is
now seen as capacitance. The output network was retuned for those figures
(next entry). Dev runs, not kept as benches.

Output network retuned for the unit cascode
-------------------------------------------

The first network values (primary 4.7 nH, segment 0.72 nH) came from hand
equations with the single-instance drain (21 mS, 1.2 pF). With the unit cascode
the drain is 6 mS and 3.3 pF. An ac sweep of the real core with ideal currents
injected at the eight drains gave 27.9 + j0.0 ohm per drain and a network
efficiency of 0.54 for a 1.2 nH primary, 0.4 nH segments, 0.5 pF cross-connected
drain capacitors and 1.5 pF of load shunt, which the driver now uses.

Small-signal gain sits in the cascode node at 2 mA
--------------------------------------------------

At 2 mA per device the core gives only 16 mS of transconductance at 2.45 GHz
(stack bench), against 36 mS for the common-source device alone. The HV cascode
runs far into weak inversion at idle, and the cascode node divides the current.
The gain from the core gates to the output was -1.1 dB without the cascode-node
coil and +0.7 dB with a 3 nH coil across each pair. It rises to +3.4 dB at 3 mA per
device, with 4 dB less gain expansion. The cascode-node coil is 3 nH.
