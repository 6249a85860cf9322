Design review findings
======================

The plan was reviewed before any design work, and the design review lists its
findings as DR1 to DR15. DR16 came later from a second review of the plan and
was filed as an issue. For each finding the table gives the case that fails,
the fix now in the plan (or why there is none) and the test or run that will
catch it. Severity is as the design review gives it, and DR16 was filed
without one. The input-cell study of release 2 now covers part of DR2, DR3,
DR6, DR15 and DR16. Every finding keeps a ``review`` entry in the sign-off
pending list until all of its tests are written.

Once the input cell was sized, a second review took the requirements, the plan
and the changed parts (the input cell, its study and the MIM array) and gave
DR17 to DR24. Its numbers come from its own ngspice replica of the cell and
from hand reasoning, and the replica agreed with the study within 3 %. The
replica is not in the repository and was not rerun, so every figure marked
"replica" below is the review's own and names no run of ours.

A probe then put the 1 pF source and two output copies on the first sizing
of the cell and found it below the 2 MHz row, so the plan was changed to size
the amplifier bandwidth first. One reviewer who had not worked on the plan took
the requirements and the changed sections, and gave DR25 to DR29, each fixed
in the plan. DR27 and DR28 belong to the biquad.

After the first sizing the design review itself was amended. The
transconductor's output range is now about IB, because each X output carries
the difference of the pair's drain currents, and the sigma aim of DR5, the
figure of DR8 and the run-time budget of DR10 changed with it. The rows below
follow the amended review.

Before the layout, probes measured the amplifier in its next uses: a biquad
of two amplifiers over 40 mismatch samples, the bandwidth with capacitance
added on every internal node, the area of the groups drawn by today's
generators, and the Z offset split by group. The plan gained a section on DC
accuracy, and one reviewer who had not worked on it took the requirements
and the changed plan and gave DR30 to DR34, each fixed in the plan. DR33
belongs to the biquad and DR34 to the layout.

The input cell was then laid out from the generators (release 3, step 2),
with the package split and the ring as a wrapper. One reviewer who had not
worked on it took the requirements, the plan and a description of the change,
and gave DR35 to DR41. Its figures are hand estimates and two small ngspice
sketches of its own, which are not in the repository. Where a run of ours
now answers a finding, the table names it. The fixes are proposals for the
amplifier layout (release 3, step 3), not yet in the plan.

Eq. 6 below is the input resistance of the positive-feedback input cell in
"Design of positive feedback driven current-mode amplifiers Z-Copy CDBA and
CDTA, and filter applications" (Section 3).

.. list-table::
   :header-rows: 1
   :widths: 12 8 32 28 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1 ``z_output_sign``
     - high
     - In the first plan the NMOS copies of the P-cell M3 current sank it
       from Z, so Z carried In - Ip. Both gain rows read -1, and in the
       biquad the gm1 term of the denominator changed sign, which put the
       poles at +4.4e5 (1 ± j) 1/s.
     - The P path goes through the fold, and the N path sinks from Z
       directly.
     - Not written yet. Rows gain_p and gain_n of the release 2 current gain
       bench (signed Iz / Ip and -Iz / In) and the sympy derivation of the
       biquad from its netlist in release 3.
   * - DR2 ``t_process_spread``
     - high
     - With a short M1 and a long M2, T followed the gm/ID of two unlike
       devices. In the probe rin was negative at ss and sf and 15 to
       18 kohm at ff and fs. The old T window of 0.80 to 0.97 still let rin
       reach 12 kohm at 27 C and 14 kohm at 85 C.
     - M1 and M2 share one channel length, and T is set by current ratios
       (a sink at Y and an extra current Ie in M2). The T window comes from
       the rin and real-part rows with the gds terms of Eq. 6. The input
       cell is sized in its own study over 12 corners and 40 samples before
       the amplifier is drawn.
     - The input-cell study of the resized cell gives T, rin and Re Zin at all
       12 corners and in 40 samples at tt and at fs_cold_low. Over the corners
       T spans 0.6565 to 0.7796 and rin 5.607 to 8.259 kohm (``make study JOBS=4`` on commit b492c3b), and
       rows rin_p, rin_n, re_zin_p and re_zin_n with their Monte Carlo rows
       hold on the amplifier's schematic. rin exceeds 10 kohm in 10 of the 80
       samples, which is listed as ``miss:input_cell:rin``.
   * - DR3 ``i1_headroom``
     - high
     - With like devices the probe left the I1 source only 0.06 V at ss,
       -40 C, 1.62 V. The source leaves saturation there and takes signal
       from M1.
     - VDD - VX is sized as part of the input cell, with the I1 source in
       deep weak inversion. The signal lost into it is counted in the gain
       budget.
     - VDD - VX is 0.1335 to 0.2835 V over the corners and at least 0.1181 V
       in the samples at fs_cold_low, against the 0.1104 V that four thermal
       voltages and 30 mV ask there (``make study JOBS=4`` on commit b492c3b). The gain rows at ss_cold_low and
       ff_hot_low hold on the amplifier's schematic.
   * - DR4 ``copy_drain_voltage``
     - medium
     - An uncascoded NMOS copy (L = 2 um) feeding the fold had its drain at
       0.26 V against a 0.69 V diode at ss, -40 C, 1.62 V. The gain fell to
       0.945, and at ff, 85 C, 1.98 V the error turned to about +4 %.
     - Every copy runs at its diode's drain voltage or is cascoded. On the
       fold path DR11 replaces this.
     - The gain rows hold at every corner on the schematic, 0.9942 to 1.001
       (P) and 0.9969 to 1.001 (N), with ss_cold_low and ff_hot_high among
       them (``signoff run signoff/zc_cdta.toml`` on commit ecc1861). Every copy is a low-voltage cascode copy at M3's drain
       voltage (DR11).
   * - DR5 ``gain_mirror_mismatch``
     - medium
     - Weak-inversion nfet mirrors small enough for a 250 fF node gave
       sigma(Iz / In) of 2.5 to 3.9 %, so the worst of 40 samples lands 6 to
       9 % off.
     - Gain-path mirrors run at gm/ID 8 to 12 with long L. The node
       capacitance limit of DR12 comes first, and matching takes the rest,
       aiming for a sigma of 2.5 % or less, which still leaves the worst of
       40 samples near 6 %.
     - Stretch rows gain_p_mc and gain_n_mc run in every sign-off. On the
       schematic they miss, 0.9069 to 1.134 (P) and 0.8911 to 1.075 (N) over
       40 samples (``signoff run signoff/zc_cdta.toml`` on commit e82cd07), and
       in 200 samples the gain sigma is about 4 % on each path (``make mc``), because the units on Y and on the fold are small
       for bandwidth.
   * - DR6 ``feedback_fault_margin``
     - medium
     - A feedback fault sized for T = 1.01 still left Re Zin near
       +0.6 kohm, because the gds terms move the crossing to about 1.02. In
       weak inversion a wider M4 also moved T only through the inversion
       level of M2.
     - The patch widens M4 until the effective T from Eq. 6 is 1.05 or more
       at every corner. With T set by current ratios a wider M4 raises T
       directly. The fault must fail the corner row, not the Monte Carlo
       row.
     - The faults feedback_over_unity_p and _n of signoff/zc_cdta.toml double
       M4 of one cell to four units (a copy of the cell drawn by the patch), and
       each fails its re_zin row at all 12 corners, from -14451 to -7958 ohm
       (``signoff run signoff/zc_cdta.toml`` on commit ecc1861). The input-cell study prints the effective T of the patched
       cell.
   * - DR7 ``f0_temperature``
     - medium
     - At a fixed IB the weak-inversion gm goes as the inverse of absolute
       temperature, so f0 is 29 % high at -40 C and 16 % low at 85 C,
       outside ±15 %.
     - None yet. The miss is stated in the plan and recorded. A tail current
       proportional to absolute temperature is the candidate fix.
     - Not written yet. The biquad's stretch row f0 at every corner and the
       biquad crossings run (release 3).
   * - DR8 ``lp_gain_sign``
     - low
     - The low-pass output XN2 has a DC gain of -1, so a figure printed as
       I(XN2) / Iin reads -1.
     - The bench prints the signed real part of -I(XN2) / Iin, so a sign
       error reads -1 and fails the 0.9 to 1.1 of the row. Note that the
       locked row describes its figure as a magnitude at 10 Hz, while the
       review asks for the signed real part at 1 kHz. Both lie in the flat
       part of a 100 kHz low-pass, and the bench will print the signed real
       part, which is the stricter of the two.
     - Not written yet. Row lp_gain_dc on the low-pass gain bench of the biquad
       (release 3).
   * - DR9 ``pole_figures``
     - low
     - 8 uS into 250 fF is a pole at 5.1 MHz, not 8 MHz. The Zin zero near
       0.5 to 1 MHz gives 2 to 5 dB of peaking with the 1 pF source, and the
       slower path reaches only about 2.8 to 3.3 MHz.
     - The pole figures in the plan are corrected. The bandwidth is the
       first frequency at which the gain falls 3 dB below its 1 kHz value.
     - Not written yet. Rows bw_p and bw_n on the extracted amplifier
       (release 3).
   * - DR10 ``ci_run_time``
     - low
     - About 330 simulator runs must finish in the 60 minutes CI may take,
       which is under 11 s per run if they run one after another on one
       core with nothing else in the run.
     - The three sign-off configurations run side by side, and one run of
       each bench is timed in the issue that adds it.
     - Open until all three configurations run. CI runs primitives and
       zc_cdta side by side, and a clean clone of commit 1c45015, with the
       transconductor and its gm and supply benches, took 693 s on two cores
       (pytest 374 s, the sign-off runs 68 and 297 s). One run of each
       amplifier bench at tt took 6.4 s (zin), 6.0 s (gain), 6.5 s (zout),
       7.0 s (gm) and 6.3 s (supply) in the amplifier study on commit
       e288f9a.
   * - DR11 ``fold_headroom``
     - high
     - A fold diode at gm/ID 8 to 12 and L of 1.5 to 4 um sits at 0.26 to
       0.41 V at ss, -40 C, 1.62 V, while M3's drain sits at 0.69 to
       0.73 V. The NMOS copy feeding the fold cannot match M3's drain, and a
       cascode at 0.15 V still leaves 0.55 V between them.
     - M3, M4 and the NMOS copies form one low-voltage cascode mirror with a
       shared drain voltage near 0.15 V. The fold diode and its copies are
       cascoded, and the fold's L keeps VDD - VSG(fold) at 0.3 V or more at
       that corner.
     - The gain rows at ss_cold_low and ff_hot_high hold on the schematic
       (``signoff run signoff/zc_cdta.toml`` on commit ecc1861), and the headroom table of the amplifier study (``make
       study-amp`` on commit b492c3b) gives at least 45 mV beyond saturation
       for every lower device and 0.4891 V for VDD - VSG(fold) at ss_cold_low.
   * - DR12 ``fold_node_capacitance``
     - high
     - Matching both P-path mirrors to 1.06 % each at gm/ID 8 puts about
       535 fF on the fold node. That is a 2.4 MHz pole at 1 uA and 1.2 MHz
       at 0.5 uA, which fails the bandwidth row before any wiring.
     - Each node's capacitance is sized first for a pole of 5 MHz, and
       matching takes the area left (sigma 2.5 % or less). The fold may run
       at more current, counted in the budget, and no P-path copy runs below
       1 uA.
     - The fold node is sized for its pole at I3 - 0.35 uA, 250.8 fF against
       the 288.2 fF that 5 MHz allows at ss_hot_low (amplifier study, commit
       e288f9a). Rows bw_p and bw_n read least 3.301 MHz on the schematic,
       counted against the 1 pF source's current; row bw_p misses as
       Iz / Ip (The ZC-CDTA, section Sign-off). Both wait for the extracted
       layout of release 3, and the stretch rows
       gain_p_mc and gain_n_mc run (DR5).
   * - DR13 ``z_dc_offset``
     - high
     - With a large Y sink, mismatch between I1 and the sink left a DC
       current at Z with sigma 45 to 70 nA. In the biquad both Z errors add
       at the second transconductor, whose output range is about 0.22 uA
       (about IB2, because each X output carries the difference of the
       pair's drain currents), so a 2 sigma sample cuts gm2 by a third or
       more and beyond about 3 sigma Z2 goes to a rail.
     - I3 stays at two thirds of I1 or more, and the I1 sources and Y sinks
       of both cells form one common-centroid group. A stretch row holds the
       Z DC current to 10 nA sigma, and the biquad gets Monte Carlo rows for
       f0 and Q.
     - Not written yet. Stretch row z_offset_sigma (release 2) and the
       biquad's f0_mc and q_mc (release 3).
   * - DR14 ``supply_budget``
     - high
     - The transconductor figures held only at IB = 0.5 uA. At IB = 1 uA it
       takes about 4 IB, and the only sizing shown to work (the second
       probe) draws 5.1 uA per cell, 14.7 uA in all.
     - IB runs from 0.0625 to 0.5 uA, the supply bench measures at the top
       of that range, and the budget is 10 uA with I1 = 1.5 uA per cell.
     - The supply bench (benches/supply.sp) feeds IREF and IB from VDD at the
       top of the IB range, and row supply_current reads at most 11.27 uA on
       the schematic (sf_hot_high, sign-off run on commit 8a87eec), the same
       over the full corner grid. The amplifier study's budget table gives
       the current of every branch, the transconductor's among them, at every
       corner, with a least margin of 0.7347 uA at sf_hot_high (commit
       7b8cc64). The row waits for the extracted layout of release 3.
   * - DR15 ``y_sink_loss``
     - medium
     - The signal lost into the Y sink is gds(sink) / gm3, 0.9 to 2.7 %, and
       it does not cancel between the two paths.
     - The Y sink is cascoded, and what remains is counted with the loss into
       the I1 source (under 1 % together).
     - The Y sink is cascoded, and the loss column of the input-cell study
       stays under the cell's own 1 % at every corner and sample, at most
       0.7944 % (sample 5022 at fs_cold_low, ``make study JOBS=4`` on commit b492c3b). The gain rows hold on the
       amplifier's schematic.
   * - DR16 ``dc_input_range``
     - not rated
     - A DC current i into P or N flows through both M1 and M3, so
       T = (g1 / g2) k (I1 + i) / (k (I3 + i) + Ie) grows with i. With
       I1 = 1.5 uA, 0.5 uA in the M2 branch and g1 / g2 = 1.5, a corner at
       T = 0.95 has k = 0.211. In the biquad XP1 alone can drive 0.44 uA
       into N1, which takes T to about 1.04, so Re Zin goes negative and a
       large enough source capacitance makes the input unstable. The re_zin
       rows still pass because the input impedance bench applies no DC
       current.
     - The plan must state the DC input range of P and N, wide enough for
       the summed X currents in the biquad. The input impedance bench prints
       the least real part at zero and at both ends of that range, and T is
       sized to hold there.
     - The DC input range of P and N is -0.35 to +0.35 uA. It was first taken
       as what XP1 and XP2 return into N1 with each X output limited to IB / 2,
       and the amended review gives each X output about IB. The range is kept
       for another reason. In the biquad's normal operation N1 carries the
       biquad's DC input, which the plan limits to the current at which gm2 has
       lost 10 % (about 0.32 IB2, 70 nA at IB2 = 0.22 uA), plus the Z offsets,
       well inside ±0.35 uA. Overload takes N1 to ±(IB1 + IB2) = ±0.66 uA and
       N2 to ±0.44 uA, beyond the range, so the input-cell study reports Re Zin
       out to ±0.75 uA and the biquad's overload bench will judge the recovery.
       The amplifier's zin bench prints the least real part over zero and both
       ends of the range, and re_zin_p and re_zin_n hold there on the
       schematic (least 2364 ohm at ss_hot_low and +0.35 uA, ``signoff run signoff/zc_cdta.toml`` on commit ecc1861).
   * - DR17 ``y_node_bandwidth``
     - high
     - Y carries M3, M4 and every copy that goes to Z. With units of
       W = 2 um and L = 8 um each full copy adds about 0.5 pF, so the N cell's
       Y node holds about 1.6 pF against gm3 = 18 uS, a pole near 1.8 MHz.
       The second review's replica put bw_n at 2.3 to 2.6 MHz with the 1 pF
       source and two copies (replica), and only 14 % over the 2 MHz row before layout.
     - None yet. Units of W = 1 um and L = 4 um for M3, M4 and the copies
       would give 3.1 to 3.6 MHz at the cost of a rin sigma of 0.81 kohm
       instead of 0.59 kohm (replica), which the samples at tt cannot afford today.
       To be settled with the copies in the amplifier step.
     - The gain bench runs with the 1 pF source and the real copies on Y at
       every corner, and bw_n holds on the schematic at 3.374 MHz or more
       (``signoff run signoff/zc_cdta.toml`` on commit e82cd07). The rows after extraction wait for release 3.
   * - DR18 ``z_offset_two_cells``
     - medium
     - The study's 28 nA sigma of DC current at the M3 copy is for one cell.
       With P and N on one bias block the review's replica gave 21 nA for
       P - N (replica), and the fold adds 15 to 25 nA by the review's own
       estimate, against the 10 nA
       of the z_offset_sigma stretch row. At the biquad's XP2, which
       saturates near IB2 / 2, a 2 sigma sample moves Q to about 0.59 and
       f0 to about 84 kHz.
     - None yet. Larger I1 and Y-sink units or less current in them. The
       common-centroid layout removes gradients, not random mismatch.
     - Not written yet. Stretch row z_offset_sigma and the biquad rows f0_mc
       and q_mc.
   * - DR19 ``amplifier_area``
     - medium
     - The gate area of two cells, the bias block and the Y copies is about
       1700 um2, which a drawn layout takes to 2700 to 5300 um2 against the
       2500 um2 of the area stretch row.
     - None. The miss is recorded when the layout exists.
     - Not written yet. Stretch row area.
   * - DR20 ``input_range_top``
     - medium
     - At the top of the IB range, with IB1 = 0.5 uA and IB2 = 0.25 uA, the
       X outputs feeding N1 return 0.375 uA, above the stated 0.35 uA, and
       the replica found the real part crossing zero at +0.41 uA at
       ss_hot_low (replica). The amended review gives each X output about
       IB, so under overload N1 sees up to 0.75 uA at the top of the IB
       range. A driver of low resistance could then
       latch the input.
     - No change of the cell yet. The amended review keeps the input range
       for normal operation (see DR16) and moves the overload case to the
       biquad's overload bench and to the Re Zin figures out to ±0.75 uA.
     - The gm bench prints each X output's span at 0.2 V either side of VCM,
       0.4564 to 0.4839 uA at IB = 0.5 uA over the full corner grid
       (``make corners`` on commit e82cd07), so an X output can deliver about
       IB as the amended review says. The input impedance bench holds the
       real part at -0.35 and +0.35 uA at every corner, and the input-cell
       study reports it out to ±0.75 uA. The overload case itself is DR28's.
   * - DR21 ``mim_cap_corners``
     - medium
     - A 16-unit capacitor of the biquad's array reads 5.000, 5.660 and
       4.383 pF at typical, high and low cap (replica), which moves f0
       by -11.7 % and +14.1 % before the temperature terms of DR7.
     - None yet. Size the units from the whole Z-node capacitance, and trim
       IB at the rc corners or record the miss.
     - Not written yet. The biquad's f0 rows at ss_hot_low_rc_high and
       ff_cold_high_rc_low.
   * - DR22 ``eq6_margin``
     - low
     - Eq. 6 uses the bare gds of M3 and M4, which are cascoded, and leaves
       out the Ie sink, so it reads 7.0 to 9.5 % above the .ac figure, within
       the 10 % asked of it by less than 1 % at the hot corners.
     - None. Eq. 6 is kept as the paper gives it. A form with the cascoded
       terms and the Ie sink would agree within about 2.5 % (replica).
     - The Eq. 6 column of the study at every corner and sample. On the
       resized cell Eq. 6 reads 13.43 to 23.37 % above the .ac figure over the
       corners and up to 32.57 % in samples (``make study JOBS=4`` on commit b492c3b), well past the 10 %, which
       is listed as ``miss:input_cell:eq6``. Since release 3 step 1 the
       study also runs the cell's own small-signal model (study/zin_model.py)
       and its closed form, Eq. 6 with the cascodes, the sinks and M2's
       drain and source resistances put in, beside every .ac run ("The input
       cell", section Small-signal model).
   * - DR23 ``headroom_mismatch_cold``
     - low
     - At fs_cold_low VDD - VX is 0.132 V with a sigma of 8 mV over mismatch
       in the replica (lowest 0.115 V, replica), a 2.7 sigma margin on the 0.110 V
       the cell asks. Neither CI nor the study's samples visit that corner.
     - None needed once measured.
     - The study's 40 samples at fs_cold_low give VDD - VX of at least
       0.1181 V on the resized cell (``make study JOBS=4`` on commit b492c3b), so no sample falls short of
       0.1104 V.
   * - DR24 ``zin_phase``
     - low
     - The largest phase magnitude of Zin is 61 to 71 degrees over the
       corners, above the 60 degrees of the zin_phase stretch rows. Shorter
       M1 and M2 bring it to 42 to 58 degrees but take rin to 11.3 kohm
       (replica).
     - None. The stretch rows will print the miss.
     - Stretch rows zin_phase_p and zin_phase_n run in every sign-off and miss
       on the schematic, 62.90 and 63.15 degrees at ss_hot_low (``signoff run signoff/zc_cdta.toml`` on commit e82cd07).
       Four, five and six damping capacitors on W gave 62.90, 62.05 and
       61.41 degrees on P at a cost of about 90 kHz of bandwidth each
       (The ZC-CDTA, section Sizing for bandwidth), so the row stays listed as a
       miss with four.
   * - DR25 ``y_sink_ratio``
     - high
     - The probe's sizing ran I1 = 2 uA with I3 = 1 uA, against the old rule
       of I3 at two thirds of I1, which raises the DC error at Z about 1.4
       times. Keeping two thirds at I1 = 2 uA costs 1 uA more across the
       fold, Z and ZC branches and reaches 12.5 uA.
     - I3 is at least half of I1, and the ratio is chosen together with the
       Z offset, which is measured over 40 samples. Every cascode bias is
       counted in the bias line, and a fold overdrive gets a line of its own.
     - The drawn amplifier runs I1 = 1.875 uA and I3 = 1 uA (0.53). The
       stretch row z_offset_sigma runs in every sign-off of
       signoff/zc_cdta.toml (71.71 nA against 10 nA on commit e82cd07, a
       miss), and the budget table of the amplifier study gives the current
       of every branch at every corner.
   * - DR26 ``fold_pole_low_current``
     - high
     - At -0.35 uA into P the fold carries 0.65 uA, so a fold node sized for
       5 MHz at 1 uA sits at 3.25 MHz. Behind a well-damped cell of 4 to
       4.5 MHz the P path reaches only 2.4 to 2.8 MHz, under 2 MHz once a
       third goes to wiring.
     - Copy nodes are sized for 5 MHz at I3 - 0.35 uA, or the fold runs above
       the M3 current at a counted cost. The P path's hand model includes the
       fold, and peaking and fold pole are chosen together.
     - Rows bw_p and bw_n take the least over the three DC inputs (least
       3.301 and 3.374 MHz on the schematic, both at ss_hot_low), the
       stretch rows peaking_p and peaking_n judge 3 dB (2.474 and 2.559 dB,
       both met at ss_cold_low with four damping capacitors on W, on commit
       e82cd07), and the amplifier study gives each node's pole and the hand
       model of both paths beside the simulated bandwidth, within 1.6 %
       (commit e288f9a).
       The rows after extraction wait for the layout.
   * - DR27 ``biquad_input_range``
     - medium
     - XP2 = IB2 tanh(dV / 2 n UT), so a DC input of 0.117 uA at
       IB2 = 0.22 uA cuts gm2 by 28 % and moves f0 and Q by 15 %. A range
       of about IB2 is where gm2 collapses.
     - The biquad's DC input range is the current at which gm2 has lost
       10 % (about 0.32 IB2 less the Z offsets), and the biquad bench reports
       f0 and Q at zero and at that input.
     - Not written yet. The biquad's f0 and Q at its DC input range
       (release 3).
   * - DR28 ``overload_recovery``
     - medium
     - The overload bench said "settles again" with no band, time or limit,
       so it could not fail. It also sent XN1 to N1, where the wiring takes
       it to N2 (N1 sees up to 0.66 uA and N2 up to 0.44 uA).
     - A fixed ±0.44 uA into P1 for 50 us, then release. Recovery lasts
       until V1 and V2 are within 5 mV and every output within 1 %, and must
       be under 50 us at every corner, with a case just past the limit. The
       input-cell study reports Re Zin out to ±0.75 uA.
     - Not written yet for the biquad (release 3). The input-cell study
       reports Re Zin out to ±0.75 uA.
   * - DR29 ``x_node_capacitance``
     - low
     - The resonance was given with about 1 pF at X, near 2.7 MHz, where X
       itself holds about 0.5 pF beside the 1 pF source (about 2.2 MHz). A
       hand model with the wrong X overstates that pole by 40 %.
     - X is budgeted as the source capacitance plus its own, including M1's
       n-well on X and the drains of the I1 source.
     - The pole table of the amplifier study sums the capacitance on X from
       the operating point, the 1 pF source included, and sets the hand
       model's bandwidth beside the simulated one.
   * - DR30 ``x_headroom``
     - high
     - Degenerating I1 to take its 24 nA to 10 nA adds about 80 mV, and a
       PMOS cascode needs about 0.25 V at 85 C, where VDD - VX is about
       0.2 V and I1 already uses 0.1 V. The PMOS sources of the X outputs,
       which end at the N input level, have the same problem. At ss_hot_low
       they would leave saturation, leak signal and raise the X current.
     - I1 takes area at the same W / L (W = 8, L = 4 um units, 960 um2 for
       both cells). Only the NMOS sinks of the X outputs are cascoded, and
       the PMOS diodes and K feeds of the transconductor work under
       cascodes held at a replica of the N input level.
     - The amplifier study's headroom table at every corner (VDD - VX and
       the transconductor's rows), the stretch rows x_offset_p and
       x_offset_n (-0.659 to -0.094 nA), and the gain rows.
   * - DR31 ``m3_offset_share``
     - high
     - The M3 groups (44 nA each) had to fall by about 3.7 for a 20 nA
       total. Larger units cost 13.7 times the capacitance, I3 would have
       to fall under the 0.35 uA of the input range, and degeneration by F
       lowers the diode's pole by nearly F, because at gm / ID near 20 most
       gate capacitance goes to bulk, with a drop that does not fit the
       fold's 0.3 V.
     - Each group's share was chosen from its pole and headroom. M3, M4
       and their copies became two series parts of W = 0.5, L = 3.5 um
       (gm / ID near 13), the fold W = 1.5, L = 4 um, and the damping
       capacitors on W were dropped, because the slower Y nodes damp the
       loop themselves. The aim is 25 nA sigma with 2.6 MHz before
       extraction.
     - The offset table of the amplifier study (hand sum beside the
       simulation of each group), the stretch row z_offset_sigma, the
       recorded sizing attempts in the amplifier document, and rows bw_p
       and bw_n (after extraction in release 3).
   * - DR32 ``x_phase_and_level``
     - medium
     - Cutting the transconductor's lag from 8.5 to 2 degrees moves its
       mirror pole from 0.67 to 2.9 MHz, which about halves L and doubles
       the X current from output conductance and the mirror sigma. The X
       offset rows did not say at what voltage X is held, and only the N
       input level shows the PMOS error.
     - The mirrors stay long. The gm bench holds X at the DC voltage of the
       open N input and prints the lag of XP and of -XN at 100 kHz with
       IB = 0.35 uA. The biquad corrects Q with a measured gm or capacitor
       ratio.
     - Stretch rows x_offset_p and x_offset_n, the printed lines
       phase_xp_deg and phase_xn_deg with their stand-in tests of a known
       RC lag, and the biquad's q row (release 3).
   * - DR33 ``biquad_dc_point``
     - high
     - At a 20 nA aim per amplifier, V2 - VCM has a sigma of 12.9 mV with
       gm2 = 2.2 uS, so about 5 of 40 samples leave 20 mV. The DC range rule
       (0.32 IB2 = 53 nA at IB2 = 0.167 uA) loses 31 nA to the X currents
       and 28 nA to one sigma of the offsets.
     - The biquad uses gm1 = gm2 = 4.4 uS with C1 = 4.95 pF and
       C2 = 9.9 pF (same f0 and Q), which doubles IB2 and halves every DC
       voltage error. The range rule subtracts the X currents and 3 sigma of
       both offsets.
     - The amplifier study prints the predicted 3 sigma of V2 - VCM from
       the Z offset and the worst X currents beside the 20 mV linear range.
       The biquad's f0_mc and q_mc rows and its DC-range bench are not
       written yet (release 3).
   * - DR34 ``series_units``
     - high
     - Netgen merges MOS devices only in parallel, so a sink drawn as one
       L = 16 um device in the schematic and as four L = 4 um units in the
       layout fails LVS on count and L, and the schematic's Monte Carlo
       models one device instead of four. A one-row pattern string cannot
       describe a two-dimensional group.
     - Series units are drawn in the schematic too: every device longer
       than 4 um is a stack of parts of at most 4 um on one gate. A group of
       several rows gets a two-dimensional common-centroid pattern, one
       string per row, read back by the layout check.
     - The schematic side is drawn (tests/test_schematics.py checks a sink's
       chain of parts). Signoff's LVS of the amplifier, the layout check's
       cases for two-dimensional groups and the generator sweep come with
       the layout (release 3).
   * - DR35 ``split_matched_groups``
     - high
     - The plan puts the I1 sources and Y sinks of both cells in one
       common-centroid group, but each input cell is laid out with its own
       MI1 and MSY:MIE, and M3's output copies sit outside the cell. Two
       cells placed as mirror images cannot cancel a gradient between them.
       By the reviewer's hand estimate a 1 mV/mm threshold gradient leaves 5
       to 8 nA at Z, which neither Monte Carlo nor extraction shows.
     - One pair cell holds the groups that span both cells in the middle
       (MI1 of P and N as one array, MSY:MIE of both as 14:10), with the
       per-cell groups mirrored about its centre line.
     - Not written yet. A centroid check per described group, with a case
       that splits MI1 across two cells, comes with the amplifier layout.
   * - DR36 ``cascode_node_route``
     - medium
     - Y4 runs from M4 through the met2 track column to M4C. The plan's
       probe costs Y4 about 4.5 kHz per fF. The extracted cell gives Y4
       17.37 fF (``make study-extracted JOBS=6`` on commit f4844e1), about
       80 kHz of bandwidth by that rate.
     - Draw each cascode device in series with its mirror unit in one
       diffusion strip, so that Y3 and Y4 become uncontacted diffusion.
     - Partly written. The extracted study lists the capacitance of Y3, Y4,
       W, X and Y and the bandwidth with the extracted cells (2.214 MHz on
       P at ss_hot_low). A bill of each node's cost against the allowance
       is not written.
   * - DR37 ``one_column_area``
     - medium
     - One column with a ring a group makes the cell 8663.6 um2 for about
       815 um2 of gate, and the groups fill a third of it. Even a perfect
       layout of the two cells keeps about 1630 um2 of gate, 65 % of the
       2500 um2 area row, so that row stays out of reach.
     - Fold M3:M4 into a two-dimensional array, place the PMOS groups in
       one band and the NMOS groups in another under shared rings, and let
       shared_ring stack groups in two dimensions. The reviewer estimates
       3500 to 4000 um2 a cell.
     - Not written yet. ``make layout`` prints each group's box, and
       signoff's area row will print the amplifier's best figure.
   * - DR38 ``moscap_met3``
     - medium
     - The NMOS capacitor array runs its plate buses on met3, which the plan
       keeps free for the biquad's MIM arrays. A MIM bottom plate placed
       over them would short to the bus.
     - Run the buses on met1 and met2, or keep met3 inside the array's box
       and declare it as an obstruction in the LEF.
     - Not written yet. The amplifier has had no damping capacitors since
       the DC-accuracy sizing, so no block uses the array today.
   * - DR39 ``moscap_depletion``
     - medium
     - An NMOS capacitor on W sees VGS = V(W), and the reviewer's sketch
       puts W at 0.45 V at ss_cold_low, where the capacitance falls to about
       half its value at tt.
     - Name the damping device and its capacitance at every corner, sized
       at ss_cold_low, or use a varactor, which the sketch found flatter.
     - Not written yet, and not needed while the amplifier has no damping
       capacitors.
   * - DR40 ``ring_wrapper_record``
     - medium
     - If the ring wrapper wrote the ring into the row description, a patch
       that drops the wrapper would drop the expectation too. A met1 stub
       leaving a closed met1 ring would short the port to the ring's net.
     - The generators draw their own rings and write them, and the
       missing_guard_ring fault patches the pair's ring out. A strap that
       leaves its group steps up to met2 inside the ring.
     - Written. The missing_guard_ring fault fails ``make layout-check``
       in signoff's fault run, and signoff's DRC and LVS of the input cell
       pass (111 devices and 7 ports, ``signoff run signoff/zc_cdta.toml``
       on commit c1ad1dd).
   * - DR41 ``mirrored_readback``
     - low
     - A cell placed as a mirror image reads every pattern string reversed,
       so the check could fail a correct two-dimensional group.
     - The check accepts a cell whose rows all read reversed or in reverse
       order, as a mirror or a turn gives.
     - Written. tests/test_check.py places a two-dimensional array mirrored
       and turned, clean and with two units swapped.
