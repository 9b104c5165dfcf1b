Offset budget
=============

The output offset current is the output current with the pixel dark. It has a systematic part, which
is the same in every part, and a random part from device mismatch. The specification bounds the
sigma of the total over mismatch at 100 nA, untrimmed. The mismatch run is the match bench: a DC sweep
of the pixel current from 0 to 20 uA with the column's core, bias, load and DAC at transistor level,
30 samples with fixed seeds. The offset is the output current at 0 uA, and the gain
error is the slope's deviation from 1.

Budget and measurement
----------------------

The budget is the plan's, at tt. The measured figures are from ``signoff sim signoff/coolcolumn.toml
match --corner C`` on the schematic, each with 30 samples; the nominal offset is the same run with no
mismatch (``--samples 0``).

========================================= ============ ===============================
Group                                     Budget (nA)  Devices
========================================= ============ ===============================
input-stage sources (bus sink, node A)    30           nfet 192 um2, pfet 512 um2 each
output mirrors (four devices at I_Q)      70           pfet 48 um2, nfet 16 um2 each
auxiliary amplifier offsets               20           aux_p, aux_n, booster
root sum of squares                       79
========================================= ============ ===============================

======== ========= ============= ================= ============ ============
Corner   I_Q (uA)  gm pfet (uS)  gm nfet (uS)      nominal (nA) sigma (nA)
======== ========= ============= ================= ============ ============
tt       4.5       40            45                45.8         84.2
ss_hot   4.1       34            38                43.5         72.6
ss_cold  1.6       22            25                45.2         65.2
ff_cold  6.5       52            58                50.2         104
======== ========= ============= ================= ============ ============

I_Q and the gm of the feedback devices come from operating points of the column with the pixel dark.
Sign-off judges the offset_sigma row at tt, where it is met. The runs at the other corners were
made outside CI, and at ff_cold the sigma misses the specification's 100 nA; that miss is on the
pending list as a row of the project's own. The total at tt is 6% above the budget's root sum of
squares.

Where the offset comes from
---------------------------

The groups were not simulated one at a time. The split below is inferred from the operating points:
each mirror adds gm times its threshold mismatch, so the output mirrors scale with I_Q, and the nfet
pair, with the smallest area and the largest gm, is taken as the largest share. Two runs on copies
of the circuit agree with this. A 10 kOhm resistor under each nfet mirror device, which divides that
pair's share by about 1.6, took ff_cold from 104 to 91.7 nA, and a larger nfet pair (W 6, L 6) lowered
the nominal offset too, though each cost margin elsewhere (see Design failures).

The nominal offset of 44 to 50 nA is the ratio error between the bus sink and the node A source.
Both are copies of the local 10 uA reference, the node A source through a third nfet copy and a pfet
diode, so a 0.5% error in that chain gives 50 nA. It does not enter the sigma.

The gain-error sigma, a stretch row, is 0.41 to 0.46% at the four corners against 0.5%.
