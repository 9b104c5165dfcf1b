Offset budget
=============

The output offset current is the output current with the pixel dark. It has a systematic part, which
is the same in every part, and a random part from device mismatch. The specification bounds the
sigma of the total over mismatch at 100 nA, untrimmed, at every corner. The mismatch run is the match
bench: a DC sweep of the pixel current from 0 to 20 uA with the column's core, bias, load and DAC at
transistor level, with fixed seeds. The offset is the intercept of the line fitted to that sweep, and
the gain error is its slope's deviation from 1.

Measurement
-----------

The figures are from ``signoff run signoff/coolcolumn.toml --only spec`` on commit 80df0dc, with
the core extracted from its layout and the 15 uA input stage, 30 samples at each corner. I_Q is from
the schematic's operating point (Headroom).

======== ========= ================= =======================
Corner   I_Q (uA)  offset sigma (nA) gain error sigma (%)
======== ========= ================= =======================
tt       4.99      71.3              0.447
ss_hot   5.06      63.2              0.406
ss_cold  5.04      73.1              0.463
ff_cold  4.94      77.3              0.474
======== ========= ================= =======================

The nominal offset, about 70 to 85 nA, is the ratio error between the bus sink and the node A source.
Both are copies of the local reference (10 uA when this was measured, 15 uA now), the node A source through a third nfet copy and a pfet
diode, so a 0.8% error in that chain gives 80 nA. It does not enter the sigma.

Groups
------

``make offset-groups`` (not in CI) runs the match bench's circuit at ff_cold with 100 samples and
the kit's threshold mismatch on one group of transistors at a time. Each sample is one ngspice run
with the kit's mismatch switched on and a fixed seed, as sign-off draws it. The run reads every
transistor's drawn delvto, then sweeps once per group with the transistors outside the group altered
back to their nominal delvto, so the product netlist is not touched. The kit's FET mismatch is a
threshold shift alone (delvto), so a group run is that group's whole FET mismatch. Resistor and
capacitor mismatch stays at the draw in every group. The offset is fitted as the match bench fits
it.

Results on the schematic at commit c82292e, ff_cold, 100 samples, with the input stage at 10 uA. The
groups were not run again after the input stage went to 15 uA with every device of its chain 1.5
times as wide; that scales its group by about the square root of 1.5, to near 42 nA:

=================================================== =========== ========== ===========
Group                                               Transistors Budget     sigma (nA)
=================================================== =========== ========== ===========
input-stage sources (local reference, sink, source) 12          25         34.4
output mirrors and their cascodes                   12          85         78.2
auxiliary amplifiers and booster                    63          10         3.3
the rest (driver, replica, clamp, bias block, DAC)  134                    6.0
root sum of squares of the groups                                          85.7
all together                                        221         89         84.4
=================================================== =========== ========== ===========

The groups add as independent sources to within 2%. The output mirrors carry most of the offset, as
the plan budgeted: four devices at I_Q = 5 uA, each a stack of two segments. The input-stage sources
miss their budget, because the local reference is 2.25 times its first area and not four: at four
times, its pfet line took about 4 us to start (see Design failures). With all transistors, the
100-sample sigma at ff_cold is 84.4 nA, about 12% under the specification; the 30 samples of the
match bench give 74.9 nA there.

The next levers, not yet used: a start-up aid on the nfet reference line as well, so that the local
reference can grow to four times its area (about 23 nA from the input group), and source
degeneration of the nfet mirror.

Bleed
-----

The two bleeds on the nfet cascodes (Current amplifier core, Output stage) are long nfets of W 5.4,
L 12 at about 1.4 uA. The feedback side's bleed enters the bus and the output side's enters OUT, so
their difference reaches the output one for one. By hand, with the kit's sw_mm_vth0 of 3.36 mV um for
nfet_01v8, each has a threshold sigma of 0.42 mV, and at a gm over I of about 9.5 per volt (moderate
inversion) a current sigma of 5.5 nA, so the pair adds about 8 nA. Added to the 84.4 nA of all
transistors above as an independent source, it gives 84.8 nA.

The match bench with 30 samples (``signoff sim signoff/coolcolumn.toml match --corner C --schematic
--samples 30 -j 1``, commit 2e286b5) gives 100.6 nA at tt and 106.9 nA at ff_cold with the bleed,
against the specification's 100 nA, and 109.0 nA at ff_cold on a copy without the two bleeds, with
the same samples. The bleed does not raise the offset. These 30 samples read higher than the 100
samples of the groups above (84.4 nA at ff_cold); a 30-sample sigma is uncertain by about 13%, and
the samples that ``signoff sim`` draws need not be those of ``signoff run``. The offset row was not
run with ``signoff run`` on this commit, so whether it holds in CI is open.

Wider samples
-------------

The row's 30 samples at its fixed seed give 72.7 to 87.3 nA with the core extracted (CI run of
commit b011ca6). Two more sets of 50 samples each, at seeds 1007 and 2007, were run on the extracted
core of commit f63b61a (``signoff sim signoff/coolcolumn.toml match --corner C --samples 50
--seed S -j 1``):

======== ============ ============ ============================ =====================
Corner   seed 1007    seed 2007    100 samples, sigma (nA)      100 samples, mean (nA)
======== ============ ============ ============================ =====================
tt       91.1         105.2        98.0                         68.3
ff_cold  97.3         111.1        103.9                        90.5
======== ============ ============ ============================ =====================

A sigma from 100 samples is uncertain by about 7%, so the offset sigma sits at the specification's
100 nA at tt and ff_cold, and the margin that the row's own samples show is the luck of its seed.
The offset has grown since the group runs above (84.4 nA at ff_cold, 100 samples, schematic, 10 uA
input stage). ``make offset-groups`` on the schematic of commit f63b61a (ff_cold, 100 samples) gives:

=================================================== =========== ========== ===========
Group                                               Transistors sigma (nA) mean (nA)
=================================================== =========== ========== ===========
input-stage sources                                 12          44.9       101.5
output mirrors and their cascodes                   12          81.3       116.9
auxiliary amplifiers and booster                    63          3.2        102.7
the rest (driver, replica, clamp, bleed, bias, DAC) 154         15.6       105.3
root sum of squares of the groups                               94.2
all together                                        241         99.9       119.4
=================================================== =========== ========== ===========

The input stage grew as its 15 uA chain predicted (34.4 to 44.9 nA), and the rest from 6.0 to
15.6 nA, which holds the bleed pair, the clamp and the pref line's devices added since; the mirrors
are unchanged. The groups no longer add as independent sources: all together is 6% above their
root sum of squares, which was not traced. The levers listed above still apply, the input stage's
area first.

On commit 25acbae (the node A source cascode on its own gate line, whose diode and sink count in
the input group) the same groups give 45.3, 76.1, 4.1 and 13.8 nA and 96.4 nA all together
(schematic, ff_cold, 100 samples), against 44.9, 81.3, 3.2, 15.6 and 99.9 nA on commit e923aed
in the same run of the script. The sigma is the same within the run's 7%. The row's own 30 samples,
with the core extracted, read 96.2, 87.0, 101.7 and 101.8 nA at tt, ss_hot_rhigh_clow, ss_cold and
ff_cold (``signoff run signoff/coolcolumn.toml``, commit 25acbae), against 71.8 to 84.2 nA on commit
fd1bc4d, whose circuit is the same at DC and whose drawing differs in the compensation resistor's
length: a change of the extracted netlist moves the draws among the devices. 100 samples at the
default seed (``signoff sim signoff/coolcolumn.toml match --corner ff_cold --samples 100``, core
extracted) give 106.8 nA on commit 25acbae and 90.1 nA on commit e923aed. With the booster's loads
drawn in units as the schematic has them (commit 7e78d9a) the row's 30 samples read 84.1, 75.9,
88.7 and 89.4 nA, and the row is met; the schematic's 100 samples at ff_cold still give 96.4 nA,
so the row's margin rests on its 30 draws.

A trial on a copy of commit 25acbae put 10 kOhm of poly in the sources of the nfet mirror's
feedback and output stacks and 20 kOhm in the replica's: 97.0 nA against 102.6 nA at the same
seed (schematic, ff_cold, 100 samples), with THD -59.6 dB at ss_cold and the main loop's crossing
ratio 0.80 at tt (schematic). It was not taken further; with the pfet mirror and the input stage unchanged, the sigma would
stay near the limit.
