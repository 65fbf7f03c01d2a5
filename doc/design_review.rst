Design review
=============

This table follows every fault of the design review of the plan (rows R1 to R11), the cases of the
second review of the plan (rows S1 and S2), the faults we found while sizing the csa (rows D1 onwards),
the review of the ENC change (rows V1 to V6), the review of the current-reuse stage (rows V7 to V15),
the checks of the benches (rows T2 to T5), the start-up, supply-step and overload benches (rows V16 to
V18, T6), the tail-limited second stage that replaced ``m2n`` (rows X1 and X5 to X10), the path from
the specification to the benches (rows X2 to X4 and X11 to X13), the gm/ID tables (rows L1 to L6), the
ENC estimator (rows N1 to N7), the sizer (rows Z1 to Z7), the netlist generators (rows G1 to G3),
the track-and-hold (rows W1 to W8), ``also-sized verify`` with proofs 3 and 4 (rows Y1 to Y8), the
project's own layout check (rows K1 and K2) and the user documents (row U1). A row names the case that
fails, its severity, the fix or the reason there is none yet, and the test, run or pending row that
covers it. Figures come from the runs named in doc/csa-hand-sizing.md, doc/sizing.md and doc/th.md.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 32 24

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The reset held ``amp`` at vdd minus the input VSG, 0.54 to 0.96 V over corners, so the
       window missed the saturation limits.
     - high
     - The Krummenacher pair compares ``amp`` with ``vref``. The rest level of ``amp`` is vref
       within 20 mV at all ten corners.
     - op bench, ``amp_v`` at every corner; headroom margins at vref and vref +- 325 mV
   * - R2
     - A bare MOS reset returns 4 nA one way and 0.7 pA the other, and the default gmin moves
       the rest level.
     - high
     - Krummenacher reset returning at most I_K/2 of either sign (I_K 7.1 pA at tt 27 C); every
       bench runs with gmin=1e-15 from ``[spice]``.
     - tran bench, ``inl_pos_pct`` and ``inl_neg_pct`` at every corner
   * - R3
     - A flat extraction joins amplifier output, Cf, reset and follower, so the loop cannot be
       opened.
     - high
     - ``amp`` and ``fb`` are separate ports labelled in the top cell. Benches join them with a
       0 V source, the loop bench probes there and the ac bench opens the loop there.
     - lvs (ports), loop and ac benches on the extracted netlist
   * - R4
     - Proof 4 used the DC loop gain, which is A0 because the reset closes the loop.
     - high
     - Not built yet. The loop bench prints the plateau above the reset corner (``plateau_db``)
       for the proof to use.
     - pending ``also-sized:proof4``
   * - R5
     - The kit MIM generator clamps sides to 2 um, so Cf of 1.27 um becomes 9.2 fF.
     - high
     - Cf, Ctest, Cx and the hold capacitor are drawn as our own capm and via3 shapes; LVS
       compares their drawn w and l. The sizer refuses a MIM side under 1 um, over 30 um or off the
       0.01 um grid.
     - lvs; tests/test_size.py (``test_bad_records_fail_in_one_line``)
   * - R6
     - Ctest as the charge standard shifts the injected charge with the capacitor corner.
     - medium
     - Benches inject charge with an ideal current pulse into ``in``. Ctest stays in the cell for
       calibration and its pin is held at a DC level.
     - noise and tran benches
   * - R7
     - Rows with samples ran at the first typical corner only.
     - high
     - Every binding figure has a row at ten corners and a ``_mc`` row at tt_27 (locked limits).
     - ``signoff run signoff/csa.toml``
   * - R8
     - The fold sink's drain noise is comparable to the input device's.
     - high
     - The fold and its sink are gone. The first stage is a current-reuse pair (D13), so the device
       that carries the input current below ``x`` is the nfet input ``mni`` itself and its noise is part of
       the signal path's. At tt 27 C on the schematic the nfet input term is 26.1 e- and the pfet input
       term 15.7 e-.
     - ``python3 -m also_sized.enc_terms``; spec rows enc and enc_mc
   * - R9
     - BSIM4 gives no noise among the operating-point outputs.
     - high
     - The op columns come from .dc on the full grid and the noise densities from .noise on a
       sub-grid of it (6,720 points a corner-temperature). All 40 instances of a table run sit in one
       circuit, each with its own drain meter, and the meters' currents add in a chain of unit
       transresistances, so one .noise gives every instance's density by source. A corner-temperature
       takes about 17 s of ngspice, not the 44 s that 6.5 ms a point would cost.
     - tests/test_proof5.py; doc/lut.md
   * - R10
     - The CI time budget.
     - high
     - .ci/run is timed pinned to two cores; the minutes are in the closing note of each issue.
     - .ci/run
   * - R11
     - Models bin by total width, so one wide device differs from its fingers.
     - medium
     - Both netlist paths (the Hdl21 generator and its Jinja2 fallback) write one nf=1 instance per
       finger and no multiplier but the kit's default m=1 and mult=1, which sky130-hdl21 writes on
       every device (doc/netlist.md); the layout places one
       gencell with nf fingers, which extracts as the same fingers. The tables hold one finger of
       nf = 1. Found while building them (row L3): in the hsa mode that signoff runs, ngspice bins an
       nf > 1 instance by w/nf, and only plain ngspice bins it by total width.
     - tests/test_netlist.py, lvs; tests/test_proof5.py (Magic's four extracted fingers of
       pfet_01v8_lvt carry the table's current times four within 1 %)
   * - S1
     - A droop bench with a still input misses leakage and feedthrough after a real peak.
     - medium
     - Not built yet. The th droop bench must move ``in`` after the hold edge from each held
       value to 0.2 V and to 1.0 V at the shaper's speed and report the worst change over 10 us.
     - pending ``th:*``
   * - S2
     - An INL fit over 0.1 to 1 fC only lets a 2.2 % compression pass at 1.8 %.
     - high
     - The tran bench measures the zero-charge peak and the INL fit and worst-point search
       include it for each polarity.
     - tests/test_bench_post.py (1.9 % and 2.1 % cases)
   * - D1
     - res_xhigh_po in the sink path: its voltage coefficient turns negative above about 20 V, and
       ngspice's first Newton steps found an operating point with the sink source at 1e8 V at
       five of ten corners.
     - high
     - Degeneration and its replica use res_high_po_0p35, whose model is linear. The replica is
       twelve equal segments in series.
     - op bench at ten corners
   * - D2
     - lvt pfets in the pA reset mirror leak 5 pA at VSG = 0 at ff 27 C, which equals I_K, so
       ``in`` rose to 1.15 V and ``amp`` fell to 19 mV.
     - high
     - The reset pair, its mirror and its tail chain use the regular-Vt nfet_01v8 and
       pfet_01v8 at long L.
     - op bench at ten corners (``amp_v``)
   * - D3
     - pfet_01v8 with w 0.42 and l 20 hits a model bin whose pclm is negative at ss -40 C, and
       ngspice stops with a fatal parameter error.
     - medium
     - The reset chain's long pfet is l 10.
     - every bench at ss_m40
   * - D4
     - A pseudo-resistor at VGS = 0 reaches 1e14 ohm at -40 C, so gmin alone pulled the filtered
       sink gate 100 mV low.
     - high
     - The pseudo-resistors sit in their own wells with the body on the filtered node (no body
       effect), and D9 sets their resistance with a replica bias.
     - op bench at -40 C (``sink_vds`` and ``degen`` margins)
   * - D5
     - With the cascode gates on unfiltered bias nodes the bias noise gave 210 e-; on the sink and load
       gate nodes, the cascode gate-drain capacitance couples ``amp`` into the sink and load gates.
     - high
     - Each cascode gate (``vcif``, ``vcnf``) has its own filtered node with a 1 pF MOS capacitor. The
       bias and filter term is 3.6 e- at tt 27 C.
     - noise and ac benches
   * - D6
     - A single folded cascode driving ``amp`` gave 45 to 57 dB against 60 dB. The fold node conductance
       (8 uS) is close to the cascode gm, and the 1.2 V supply leaves 0.275 V for sink, degeneration and
       cascode at the low edge of the window.
     - high
     - A second, non-inverting stage (nfet input, pfet mirror) drives ``amp``, and the first-stage output
       ``x`` swings only tens of mV. The dominant pole is a 1.6 pF MIM at ``x``. Extracted, the open-loop
       gain at 10 Hz is 77.9 dB or more at every corner and 80.6 dB or more in every sample (4ae3395).
     - ``signoff run``, spec rows dc_gain, dc_gain_mc, pm, pm_mc
   * - D7
     - ENC 46.9 to 60.9 e- extracted against 50 e-. At tt 27 C on the schematic: input 31.0, second
       stage 25.9, fold sink 24.4, fold cascode 16.9 and load 16.4 e-.
     - high
     - Fixed by the current-reuse first stage (D13). Extracted ENC is 34.5 to 43.5 e- over the ten
       corners (worst fs_27) and 41.5 to 44.3 e- over 30 samples at tt_27 (4ae3395), so both rows keep at least 5.7 e-
       below the limit and 0.7 e- below the 45 e- target.
     - spec rows enc and enc_mc
   * - D8
     - The ac bench read 0.6 dB high at 10 Hz with a 1 GH inductor, because below the reset
       corner the AC drive leaks through the inductor into ``amp``.
     - low
     - The ac bench uses 1 TH; 10 Hz and 100 Hz agree to 0.001 dB where the reset corner is
       below 10 Hz.
     - ac bench, ``gain_100hz_db``
   * - D9
     - A pfet pseudo-resistor at VGS = 0 spans 1.4e8 ohm (fs 27 C) to 3.3e12 ohm (sf -40 C). Hot it let
       34 e- of bias noise through; cold it left the filtered nodes where source stepping put them, and
       ngspice found no operating point for the extracted netlist at sf_m40.
     - high
     - Each pseudo-resistor (pfet_01v8, its own well) takes its gate from a replica that carries 8 pA
       from the reset's bias chain, so its resistance is about n U_T / 8 pA at every corner.
     - every bench at sf_m40 and ss_m40
   * - D10
     - Corner crossings of the shortest bench (op): slow and cold with passives low, fast and hot with
       passives high. The old fold left the nfet cascode 34 mV at ff 27 C with resistors high.
     - medium
     - The fold is gone. Extracted, at ff 27 C with passives high the sense drop grows to 134 mV and the
       nfet cascode keeps 174 mV at the low edge, the nfet input 185 mV and the pfet input 141 mV; at ff
       -40 C the pfet input keeps 117 mV. At ss -40 C with passives low the current is 8.50 uA and every
       first-stage VDS at rest and at the low edge is 174 mV or more. The loop and tran benches pass at
       all four crossings (PM 70.9 deg or more, 163 to 247 mV/fC, INL 0.31 % or less). The high edge at
       ff -40 C is D11's bench limit.
     - ``signoff sim signoff/csa_cross.toml op loop tran --samples 0`` (4ae3395, 2026-12-23)
   * - D11
     - The op bench moves vref to put ``amp`` at the window edges. A vref of 0.925 V lies above what the
       reset pair can follow from ``in``, its return device leaves saturation and ``amp`` runs to the
       supply. With the reset pair now at l 2 (D19) this happens at four corners at 4ae3395 (tt_m40,
       ff_m40, sf_27, sf_m40; ss_m40 too before it) and at the crossing ff -40 C with passives high, and
       the bench's operating point there converges only by the transient fallback.
     - low
     - A limit of the bench's method, not of the circuit, which holds vref at 0.6 V and reaches the edges
       with charge. The tran bench drives the window with 1 fC of each sign (INL- 0.53 % or less on the
       schematic, 0.42 % or less extracted at 4ae3395), and the review of the change checked headroom at the peak of
       a real step (V7).
     - op and tran benches
   * - D12
     - The planted cascode fault (mcp twelve times wider) named a device that no longer exists.
     - medium
     - Replaced by D17.
     - D17
   * - D13
     - ENC over 50 e- with the folded cascode (D7). The fold sink carries the input current plus the
       output branch, and its noise, the cascode's and the load's all land at ``x`` beside the input's.
       With the review's changes (V1 to V3) the schematic still read 43.3 e- at tt 27 C.
     - high
     - Current-reuse first stage. The pfet input ``min`` (20 x 4/0.5) sits under a pfet cascode ``mci``;
       the nfet input ``mni`` (28 x 1/0.26) sits under an nfet cascode ``mcn``, and its gate ``gni`` is
       coupled to ``in`` by ``cc`` (30 um MIM, 1.8 pF). Both inputs carry the same 6.4 uA, so the first
       stage has 256 uS for the current of one device, and no current source sits below ``x``. Schematic
       ENC is 27.8 to 34.1 e- over the corners.
     - spec rows enc and enc_mc; ``python3 -m also_sized.enc_terms``
   * - D14
     - The nfet input's current from a plain replica (``msr``, its gate bias filtered onto ``gni``) follows
       the replica's threshold exponentially. A replica of 0.5 to 2 um2 gave a spread of 8 to 15 % of the
       current under mismatch, idd_mc up to 10.7 to 12.2 uA and ENC up to 40 e- in the low samples
       (schematic, tt_27, 30 samples). 4 uA of replica current would be needed for 3 %.
     - high
     - A slow servo sets the nfet input's current from a resistor ratio instead. ``rse`` (17.45 um) in the
       nfet branch and ``rref`` (12 x 43.7 um) with a mirrored 0.22 uA both hang from ``x``; a pA
       transconductor (``msa``, ``msb``, mirror ``msd``/``msc``, tail ``msta``/``mstb``) compares the two
       drops and drives ``gni``. The current is 30 times the reference, about 6.2 uA, at every corner.
       idd is 8.32 to 8.76 uA over the corners and 7.86 to 9.15 uA over 30 samples, extracted.
     - spec rows idd and idd_mc
   * - D15
     - The servo's reference mirror ``mbx`` sat directly on ``xr``. Through the servo its output
       conductance is multiplied by the current ratio (30), which put 0.5 uS on ``x`` and left a DC gain of
       61 dB at fs_27 (schematic, 1 Hz).
     - medium
     - ``mbx`` is cascoded by ``mbxc`` on ``vcnf``. The gain at 1 Hz is 71.5 dB or more on the
       schematic, and the 10 Hz figure 76.0 dB or more.
     - ac bench, ``gain_1hz_db`` and ``dc_gain_db``
   * - D16
     - ``gni`` is a high-impedance node inside the forward path with a gain of about 1e5 to ``amp``. As an
       ordinary net it picked up 3.8 fF from ``x``, 0.85 fF from ``amp`` and 0.1 fF from ``fb`` in the
       layout. Extracted, the loop-gain plateau fell from 43 to 16 dB, the charge gain at the shaper by 40 %
       and ENC rose to 55.9 e- at tt_27.
     - high
     - The sizing record lists ``gni`` under ``shielded``, and the layout generator runs every listed net
       between ground wires as it runs ``in``. Its coupling to ``x`` is now 1.5 fF and to ``amp`` 0.3 fF;
       extracted ENC at tt_27 is 42.8 e-. The remaining loss is D22.
     - lvs; tests/test_layout.py (shielded nets); ``signoff run``
   * - D17
     - Planted cascode fault for the current-reuse stage. No mis-sizing of one cascode bias device
       (``mcir``, ``mcit``, ``mcnr``, ``mcnta`` to ``mcntc``) both keeps every device saturated at tt 27 C
       and fails a row at ss -40 C. The pfet cascode has the most room cold (it keeps 110 to 160 mV at
       ss_m40 when tt_27 collapses), the pfet input the least hot, and the nfet cascode and input are
       servo-held at low frequency. INL never moved, because ``x`` swings about 20 mV for 1 fC: mcir w 0.42
       l 20, l 8; mcnr w 0.42 l 20, w 100, w 400 l 0.15; mcit w 0.8, w 0.9, l 6 to l 8 all left inl_neg at or
       under 0.40 % at ss_m40 (schematic). mcit w 1.5 fails INL at fs_m40 only by losing the operating
       point (idd 72 uA), a broken amplifier rather than a cascode fault.
     - medium
     - The patch draws the triode pfet ``mcit`` 1.2 um wide. The pfet input keeps 20 to 30 mV and leaves
       saturation at every corner; dc_gain falls below 60 dB at six corners on the schematic (55.3 dB at
       fs_m40) and fails spec:dc_gain after extraction. The inl_neg entry stays pending with this
       analysis.
     - fault entries cascode_bias_gain (caught) and cascode_bias_inl (pending
       ``csa:faults:cascode_bias_inl``)
   * - D18
     - The ac bench drove ``fb`` through 1 F and read ``amp`` over ``in``. Below the reset corner the
       reset holds ``in`` at about -120 dB of the drive, so 9 aF from ``fb`` to ``gni`` set the reading:
       56.8 dB at ff_m40 extracted, while ``amp`` itself moved by less than 0.1 dB with or without that
       capacitance.
     - medium
     - The ac bench now drives ``in`` through 1 F from an ideal source, with ``amp`` and ``fb`` joined as in
       every other bench. The capacitor passes no DC, so the reset still sets the operating point. The same
       extracted netlist reads 65.3 dB at ff_m40 with and without the 9 aF. The bench prints the gain at
       1 Hz, 10 Hz, 100 Hz and 1 kHz; below about 10 Hz the servo takes the nfet input out, and the 1 Hz
       figure (71.5 dB or more on the schematic) is the pfet input alone.
     - ac bench, spec rows dc_gain and dc_gain_mc
   * - D19
     - INL- 2.1 % at ff_m40 on the schematic with the reset pair at l 8. Its sense device ``mkb`` put 7.5 fF
       of gate on ``amp``, twice Cf, which held the crossover near 1.8 MHz; the loop gain at the shaper's
       frequencies then moved with the second stage's gain over the swing, and the 1 fC step compressed
       by 9 %.
     - high
     - ``mka`` and ``mkb`` are l 2 (1.7 fF of gate). On the schematic INL- is 0.53 % and INL+ 0.27 % or
       less at every corner. The extracted netlist reads about half of that, because wiring adds about
       0.4 fF from ``fb`` and ``amp`` to ``in`` and the charge gain is 25 % lower (231 against 310 mV/fC at
       ff_m40), so the swing is smaller. Neither row relies on it.
     - ``signoff sim signoff/csa.toml tran --schematic --samples 0``; spec rows inl_pos and inl_neg
   * - D20
     - ngspice's default abstol of 1 pA left the pA nodes (``gni``, ``kd``, the filtered biases) solved
       only to millivolts. At fs_27 the extracted operating point came from the transient fallback and the
       noise bench's transient drifted off it: enc_e read 1492 e-.
     - high
     - ``[spice]`` sets abstol=1e-15 beside gmin=1e-15, and rshunt=1e17 (0.01 fA per volt from every
       node to ground, a hundred times less than gmin), because with the nfet filter of V7 the ac and
       tran benches at fs_27 again converged only by the transient fallback and read -103 dB. They
       now converge and read 76.1 dB and 181 mV/fC. rshunt=1e16 also converged but left a 2 mV
       baseline drift in the zero-charge run at ff_m40 (INL- 1.17 %); 1e17 leaves 6e-6 mV.
     - every bench at fs_27
   * - D21
     - The noise bench's copies of the reset and servo tails, driven by ideal followers of ``vbk``, ``ks``
       and ``st``, coupled the copies into the cell's operating point, which at fs_27 then converged only
       by the transient fallback: the copies read -5.9 nA.
     - medium
     - The copies' sources stay at 0 V through the cell's analyses and take the cell's node voltages for
       one last operating point.
     - noise bench at fs_27, ``enc_full_shot_e``
   * - D22
     - Extraction adds about 25 % to ENC (34.1 to 43.5 e- at fs_27), against 7 % for the folded cascode.
       ``in`` carries 66 fF of wiring to the supplies and ``gni`` 60 fF, of which the bottom plate of ``cc``
       is about 30 fF; both add to the input capacitance. Local feedback through the remaining coupling into
       ``gni`` (1.5 fF from ``x``, 0.3 fF from ``amp``) costs another 5 %.
     - medium
     - Not fixed. A placement that keeps the input devices, ``cc`` and the nfet input together would
       shorten both nets; the generator places rows by height. The rows meet 45 e- with 0.6 e- to spare.
     - spec rows enc and enc_mc
   * - D23
     - Layout generator: a track in a channel beside the tall capacitors ran in metal3 to a trunk right
       of them, across the bottom plate of ``cc``, which shorted ``st``, ``ks`` and ``gni``; the first
       track above the tall capacitors came 0.98 um from a bottom plate (capm.2b_a asks 1.2 um, capm.11
       1.34 um from the capm).
     - high
     - Trunks that serve channels beside the tall capacitors stay left of their plates, and the first
       tracks above them keep the same margin as tracks beside a capacitor.
     - tests/test_layout.py (``test_routing_metals_keep_nets_apart``,
       ``test_metal3_keeps_clear_of_capacitor_plates``); drc and lvs
   * - L1
     - gm/ID tables: ngspice's BSIM4 ``cgg`` leaves out the overlap capacitances, and its ``cgs`` and
       ``cgd`` are the transcapacitances dQg/dVs and dQg/dVd, negative in normal use. For
       nfet_01v8_lvt w 1 l 0.5 at VGS 0.6 and VDS 0.6, ``cgg`` read 2.252 fF and the AC gate admittance
       2.741 fF.
     - high
     - The tables store ``cgg`` + ``cgso`` + ``cgdo`` + ``cgbo``, ``-cgs`` + ``cgso`` and ``-cgd`` +
       ``cgdo``, which give 2.746 fF there. fT from the tables would otherwise read 22 % high at that
       point.
     - tests/test_proof5.py (cgg against the AC gate current of the device alone, within 2 %),
       tests/test_lut.py
   * - L2
     - The finger width of nfet_01v8_lvt and nfet_03v3_nvt (1 um) and L values such as 0.5 um lie on
       bin edges, and the bin ngspice takes there depends on its compatibility mode: nfet_01v8_lvt w 1
       l 0.5 takes ``nlowvt_model.29`` (the bins that start there) in the hsa mode and
       ``nlowvt_model.38`` (the bins that end there) without it.
     - medium
     - The tables run ngspice in the hsa mode, as signoff does, so a table and a sign-off bench take
       the same bin. A bench run outside signoff must set ``ngbehavior=hsa`` to agree with both.
     - tests/test_kit.py (``test_ngspice_takes_the_bin_that_starts_at_the_finger_width``)
   * - L3
     - In the hsa mode ngspice bins an instance of nf fingers by w/nf, so one pfet_01v8_lvt of w 16,
       nf 4 at L 1 carries the same 19.41 uA as four fingers of w 4. Plain ngspice bins it by its
       total width and gives 16.91 uA, 12.9 % less.
     - low
     - None needed: the netlists and the tables use fingers of nf = 1, which agree in both modes.
     - tests/test_proof5.py (``test_a_multi_finger_device_is_the_table_times_its_fingers``)
   * - L4
     - sky130A's library section ``sf`` makes nfets fast and pfets slow, against its own header line
       ("Slow N/Fast P"). At VGS 0.6 and VDS 0.6, L 0.5, nfet_01v8_lvt carries 2.30 uA/um at tt and
       4.19 uA/um at sf, and pfet_01v8_lvt (VSG 0.7) 4.87 and 1.64 uA/um. ``fs`` is the reverse. The
       kit's older ngspice library gives the same.
     - medium
     - None in the kit. Corner names in this project are the kit's section names, as in signoff, so
       sf_m40 is the cold corner with slow pfets (as row V16 found it). doc/lut.md says so.
     - tests/test_proof5.py (``test_the_corner_reaches_the_table``)
   * - L5
     - ngspice aborts a .noise run whose input source has no AC value, prints "noise simulation(s)
       aborted" and still exits 0. A garbled raw file raised spicelib's own exception rather than a
       table fault.
     - medium
     - lut.py fails a run on any error, abort or failure line in the log and on a deck that stops
       before its last line, and turns every read fault of a raw file into a table fault naming it.
     - tests/test_lut.py (``test_an_aborted_noise_run_fails``, ``test_a_garbled_raw_file_fails``)
   * - L6
     - A lookup exactly on a grid value of L, VDS or VSB also inverted gm/ID at the next grid value,
       with zero weight, and refused the point when gm/ID lay off that neighbour's branch.
     - low
     - A value on a grid line uses that line alone.
     - tests/test_lookup.py (``test_gm_id_past_either_end_of_the_branch_is_refused``)
   * - N1
     - The first servo transfer in the ENC estimator took ``gni`` as held only by its own
       capacitance, so a current onto it counted at 0.21 of a current on ``in``. An ac current into
       ``gni`` reaches ``amp`` at 1.183 times the same current into ``in``, because the loop holds
       the inputs' summed current and ``in`` moves with the gate.
     - medium
     - The ``gate`` transfer takes ``in`` as moving by 1/r of the gate (r the direct inputs' gm over
       the coupled input's), which gives 1.164.
     - tests/test_noise.py (``test_transfers_match_an_ac_injection``)
   * - N2
     - The second-stage share of ``m2p`` and ``m2s`` taken as gm of m2d over gm of m2p (0.667) put
       their transfer 13 % under an ac injection at ``amp``.
     - low
     - The share counts gds of m2d and m2n at the diode node (0.751).
     - tests/test_noise.py (``test_transfers_match_an_ac_injection``)
   * - N3
     - ``mbx``'s current reaches ``x`` through ``rref`` at 0.526 of itself from 10 kHz to 1 MHz, so
       counting it whole read 4.7 e- against ngspice's 2.6 e-.
     - low
     - The case gives mbx and mbxc a share of 0.526, read from an ac injection at ``xr``. The reason
       for the flat division has not been traced.
     - tests/test_noise.py (``test_transfers_match_an_ac_injection`` at mbx's drain)
   * - N4
     - The tables had no regular-Vt devices, so ``m2n`` (second stage), the reset pair and the servo
       could not be read, and the follower's VSB of 0.58 V lay off the noise grid (0 and 0.4 V).
     - medium
     - nfet_01v8 and pfet_01v8 are in the tables at 0.42 um fingers, and the noise grid holds VSB
       0.6 V. Proof 5 covers both new devices.
     - tests/test_proof5.py; tests/test_noise.py (``test_bad_points_fail_in_one_line``)
   * - N5
     - The tables' cgg includes overlaps and ngspice's ``show m`` does not: mni reads 42.1 fF in the
       tables against 28.0 fF in the .op. A gate node sized from the .op would count the overlap
       twice.
     - low
     - The csa case takes mni's gate node as the 95.7 fF that the ac coupling (0.950) gives, less the
       tables' cgg.
     - tests/cases/noise/csa_tt27.toml; doc/noise.md
   * - N6
     - The estimate reads 1 um pfet fingers (``m2d``, ``m2p``) from the 4 um table and 2 um nfet
       fingers from the 1 um table, per um. The second stage's white term is 11.5 e- against
       ngspice's 10.7 e-, and the cascodes' 1.6 e- against 2.0 e- (sized design, doc/noise.md).
     - low
     - None; the estimate lists every device read from a table of another width. The sizer will
       choose fingers at the table's width.
     - ``python3 -m also_sized.noise tests/cases/noise/csa_tt27.toml --ngspice``
   * - N7
     - The full table set stopped at ss_27 and ss_m40: at w 0.42 and L 20 um, nfet_01v8 and pfet_01v8
       (bin 41 of nshort_model and pshort_model) get a negative Pclm at the ss corner, and ngspice
       refuses the model. The bins run to 20.2 um, so the kit's own range does not show it.
     - medium
     - The full grid of the two devices ends at 15 um, which the ss corner takes, and the sizer
       chooses L from the grid only. The csa has no regular-Vt device longer than 10 um.
     - ``also-sized lut`` with its defaults (doc/lut.md, benchmark)
   * - Z1
     - In weak inversion gm/ID hardly moves with width: at the csa's inputs 0.3 1/V of gm/ID is 20 to 30 %
       of the fingers, so a target given to 0.1 1/V fixes the fingers only to about one in twenty,
       and ENC moves under 0.5 % across many widths.
     - low
     - The sizer searches gm/ID and L of the inputs and, among designs within 0.5 % of the least
       predicted ENC, keeps the least gate area; the report prints the gm/ID reached at the rounded
       width, and the chosen design goes through the whole sign-off.
     - tests/test_size.py (``test_within_the_tolerance_the_least_gate_wins``,
       ``test_a_higher_gm_id_gives_more_fingers``); ``signoff run`` of the sized design (doc/sizing.md)
   * - Z2
     - Proof 1: bias and filters' ENC is predicted at 0.691 of ngspice's on the chosen design (0.695 on
       13788a8's), past the 20 % that the other groups keep. The cascodes, at 0.769 on 13788a8's
       design, read 0.885 on the chosen one.
     - low
     - Not fixed. The estimate counts ``mbx`` alone in bias and filters and takes a cascode's noise
       through its source conductance only. Both groups are under 3.6 e- of 35 e-.
     - tests/test_size.py (``test_proof1_listed_misses``, a listed miss; the cascodes are held)
   * - Z3
     - Proof 1: the crossover is predicted at 0.869 of the loop bench's and the loop-gain plateau 5.5 dB
       low, while the open-loop gain at 10 Hz is 2.1 dB high and pm 2.8 deg high (chosen design).
     - low
     - None yet; these two are printed and not held. The plateau is read at 52 kHz, where the
       first-stage output is no longer resistive. The split bounds the crossover (row Z6).
     - ``also-sized size csa --dry-run --proof``
   * - Z4
     - The tables' margin check takes VDS from the designer's plan at tt 27 C at every corner. At the
       rest point ngspice solves, the pfet input keeps 60 mV at ff_m40 where the tables gave 138 mV,
       and the plan is wrong by up to 78 mV elsewhere: the cascode gates follow replica chains that
       the plan holds fixed.
     - medium
     - ``also-sized size csa --corners`` runs the opdev bench at the ten corners on the written
       design and refuses a device under its margin at the solved rest point. The tables cannot
       solve it: the chains' triode devices (L 17 and 20 um) lie off their grid.
     - tests/test_size.py (``test_corner_logs_give_the_headroom_by_hand``,
       ``test_lost_margins_just_past_the_limit_in_either_order``, ``test_bad_corner_logs_fail``);
       ``also-sized size csa --dry-run --corners`` (doc/sizing.md)
   * - Z5
     - Proof 1: the nfet input's ENC is predicted at 0.864 of ngspice's on the chosen design (7 fingers),
       where it read 0.951 with 27 fingers; the sizer shrank ``mni`` on an estimate that reads it low,
       and the nfet input is the largest group.
     - medium
     - Held within the 20 % of proof 1, and the chosen design is judged by ``signoff run``, not by
       the estimate. The estimate's gate node (``gate_node_extra``, 53.6 fF) was read on the
       27-finger design and is held fixed; it is not rescaled with the fingers.
     - tests/test_size.py (``test_proof1_within_tolerance``); ``signoff run`` of the sized design
   * - Z6
     - The pm estimate cannot tell a stable design from one that fails. A first choice (budget 9.0 uA,
       both inputs 14 fingers, crossover predicted at 1.97 MHz) read 55.6 deg at ss_m40 after
       extraction, and 13788a8's design (1.73 MHz) 65.9 deg; the estimate gave both 83 to 84 deg at
       tt 27 C, and an experiment that ran it with each corner's tables and currents gave 82 to 84 deg
       at every corner for both, so a corner pm in the sizer would not have caught it. The same
       choice read idd_mc 10.02 uA (limit 10) at the worst of 30 samples.
     - high
     - The split bounds the predicted crossover at 1.75 MHz at tt 27 C, under which 13788a8's design
       held, and the idd budget fell to 8.6 uA. The extracted pole that sets the pm is not found yet.
     - ``signoff run signoff/csa.toml`` of the chosen design (doc/sizing.md); tests/test_size.py
       (``test_bad_specifications_fail_in_one_line_and_leave_the_record``, a crossover bound no design
       meets)
   * - Z7
     - Sizing the record the sizer had written gave another design (``min`` 13 fingers where it had
       written 12, ``rse`` 18.45 um where 18.55): the search started from the record's sink, and the
       mirror's input current took m2p's width from the record.
     - medium
     - The search starts at the middle of the sink's range, and m2p's fingers come from its own
       gm/ID and current; nothing of the record's signal-path sizes enters.
     - tests/test_size.py (``test_the_committed_record_is_the_sizers``)
   * - G1
     - sky130-hdl21 gives ad, as, pd, ps, nrd and nrs as expressions in w and nf, which ngspice
       cannot evaluate on an instance line, and the netlist before it left them at the kit's 0.
     - medium
     - Both paths write the numbers of the kit layouts' 0.29 um diffusion for each finger. On the
       record of 217e349 the schematic's idd, gm and VDS at tt 27 C moved by 0.2 % at most.
     - tests/test_generate.py (``test_the_small_record_by_hand``); lvs; doc/netlist.md
   * - G2
     - Where .venv-hdl21 cannot be made, the fallback's netlist is equal to the committed one only
       after the normalisation, so the ``rebuilt`` check of ``signoff run`` fails on such a machine.
     - low
     - None in the sign-off, which compares files as they are. The netlist's first line and the
       report name the fallback, and CI fails when the venv cannot be made.
     - tests/test_generate.py (``test_without_the_venv_the_fallback_writes_and_says_so``); .ci/run
   * - G3
     - The normalisation could hide a real difference between the two paths.
     - medium
     - It drops only comments, line breaks, case, quotes, number formats, the X of an instance name
       and the order of instances and parameters; a changed value, a swapped node and a renamed
       instance survive it, and a line it does not know fails.
     - tests/test_generate.py (``test_a_real_difference_survives_the_normalisation``,
       ``test_a_garbled_netlist_fails_the_normalisation``)
   * - V1
     - Review: the fold sink's gate ``vbs`` had no AC ground; 12.3 uS of the fold node's 16.5 uS was the
       sink following the fold through Cgd.
     - high
     - The fold and its sink are gone (D13). Every bias node that reaches a signal device's gate
       (``vcif``, ``vcnf``, ``vbnf``) has a MOS capacitor to its supply, and ``gni`` is a signal node held by
       the servo.
     - noise bench, ``bias and filters`` term of enc_terms (3.6 e- at tt 27 C)
   * - V2
     - Review: every gain in the first stage's transconductance costs phase margin (69.1 to 63.1 deg at
       ss_m40 on the schematic), and extraction costs about 7.5 deg.
     - high
     - The amp pole was lifted first (D19), then Cx set at 28 um (1.6 pF) for the first stage's 256 uS.
       The crossover is 1.5 to 3.0 MHz on the schematic. Margin is 75.0 deg or more on the schematic and
       66.1 deg at ss_m40 extracted (75.7 deg or more over the samples).
     - loop bench; spec rows pm and pm_mc
   * - V3
     - Review: ``x`` sits at the VGS of ``m2n`` and leaves no room for deeper sink degeneration.
     - high
     - No degenerated device sits below ``x``. ``m2n`` is a regular-Vt nfet_01v8, which puts ``x`` at 0.51
       to 0.66 V; below it the nfet cascode keeps 186 mV or more at the low edge at every corner and 174 mV
       at ff 27 C with resistors high, above a sense drop of 88 to 134 mV.
     - op bench at ten corners; ``signoff/csa_cross.toml`` op
   * - V4
     - Review: a fixed gate for an input cascode kills the loop cold (input VSG 0.16 V at fs_27 to 0.60 V
       at sf_m40).
     - high
     - ``vcif`` comes from a replica of the cascode (``mcir``, same type and L) over a triode pfet
       (``mcit``), so the cascode source tracks the pfet's VSG. The pfet input keeps 117 to 301 mV over the
       corners and the loop closes at ss_m40 and sf_m40.
     - op bench at ten corners (``pin_vsd``)
   * - V5
     - Review: the window must hold the loop's peak excursion at its worst corner with capacitors low, not
       only 1/Cf.
     - medium
     - With the faster loop the 1 fC step at ff_m40 (capacitors low) is 310 mV at ``amp`` with 83 deg of
       margin, and no overshoot, inside the 325 mV window the op bench checks. INL- there is 0.53 % on the
       schematic.
     - tran bench, ``mv_per_fc_amp``; spec rows inl_pos, inl_neg, charge_gain
   * - V6
     - Review: the worst sample drew 13 % over nominal, so about 1 uA could be added before idd_mc failed.
     - medium
     - The current is now set by a resistor ratio (D14). The spread over 30 samples is 7.86 to 9.15 uA
       extracted against 8.64 uA nominal.
     - spec row idd_mc
   * - T2
     - The reset's parallel noise is 4.7 e- in ngspice against 9.5 e- from 2qI, because the models give a
       pA device part of full shot noise.
     - medium
     - Our own deck (tests/cases/pa_shot) gives 0.19 of 2qI for nfet_01v8 w 0.42 l 8 at 4 pA, 316 kHz,
       27 C (0.235 at -40 C) and 0.085 for pfet_01v8, not the 0.14 first reported. The noise bench prints
       ``enc_full_shot_e`` beside enc_e, with full shot noise of ``mka``, ``mkc``, ``msb`` and ``msc``
       added on top of the model's share: 35.2 e- at tt 27 C and 37.9 e- at ss -40 C on the schematic,
       against 33.3 and 32.2 e- from .noise. The row stays as specified, from .noise.
     - tests/test_pa_shot.py; tests/test_bench_post.py; noise bench
   * - T3
     - A loop that never falls through 0 dB above 1 kHz made the margin measures fail one after another,
       and the loop bench still echoed an empty ``pm_deg``.
     - medium
     - The margin lines live in benches/csa/margin.inc, which the loop bench includes. They compute the
       margin only after a crossover was found and otherwise print an error line, so ngspice and
       signoff void the run.
     - tests/test_margin.py (loops below 0 dB everywhere and above 0 dB up to 10 GHz, a missing
       ``loop_db`` or ``loop_deg``, a missing margin file)
   * - T4
     - The margin is the angle between T and -1 at one falling crossover. It cannot show an
       encirclement: a loop that lags 300 deg at its crossover reads 120 deg. On the schematic at ss_m40
       the phase rises through the plateau peak near 120 kHz (V12), so the broken loop has a
       right-half-plane pair there.
     - low
     - None in the formula, which the tests hold at 59, 61, 75 and 105 deg, with the plateau phase near
       0 deg and near 180 deg on both branches of cph. Closed-loop stability is shown by the tran bench
       at every corner and crossing: 1 fC steps of both signs settle with INL of 0.42 % or less.
     - tests/test_margin.py; tran bench
   * - T5
     - INL is relative, so a dead amplifier passes it: with the drain of ``m2p`` off ``amp`` the gain
       at ``amp`` is 2e-5 mV/fC and INL reads 0.12 and 0.13 % at tt_27.
     - high
     - The charge_gain row (125 to 500 mV/fC at every corner) judges the tran bench's gain at ``amp``.
       The planted patch tests/faults/output_open.patch opens ``m2p``'s drain and must fail it.
     - spec row charge_gain; fault output_open in ``signoff run``
   * - V7
     - Review of the current-reuse stage: power-up from 0 V with every node discharged. The pfet
       cascode gate ``vcif`` came up near vdd and its pfet pseudo-resistor had no gate drive, because
       ``vci`` sits 0.07 to 0.35 V above vss at the cold corners, below the VSG its replica needs. At
       sf_m40 ``vcif`` took 37.5 s to settle, ``amp`` sat at 0 V from 0.15 to 3 s and settled at 3.47 s;
       at ss_m40 the pfet input was in triode 1 s after power-up.
     - high
     - The ``vcif`` filter is an nfet pseudo-resistor (``mrfci``, ``mrrci`` nfet_01v8, biased by an 8 pA
       pfet source ``mrsci`` on ``kb1``), whose gate sits a VGS above ``vci``. ``amp`` is now within 10 mV
       of vref after 30.5 ms at sf_m40, 27.2 ms at ss_m40 and 231 ms at tt_27, where the servo's pA tail
       charging ``gni`` sets the time; ``vcif`` settles in 35 ms at sf_m40. The schematic rows do not move
       (ENC 34.08 against 34.07 e- worst).
     - the review's power-up deck (vdd, ibias and vref ramped in 1 us, ``uic``, 1 s) at sf_m40, ss_m40
       and tt_27; pending ``also-sized:startup_bench`` for a bench at every corner
   * - V8
     - Review: the supply current runs to 58 to 103 uA for tens of ms at power-up (91.9 uA at tt_27,
       above 10 uA from 1.2 to 198 ms) and to 29 to 95 uA for up to 2 ms after a -3 to -10 fC overload,
       12.4 uA for 39 us after -2 fC at ff_m40. With ``amp`` clipped at vdd, ``x`` runs to 1.1 V and the
       second-stage input ``m2n`` has no current limit. The overload bench reads 63 to 102 uA on the schematic
       (``signoff sim signoff/csa.toml overload --schematic``, 2026-12-24) and 57 to 126 uA extracted after -10 fC (idd_overload, at most 12 uA; 72b3fb2).
     - high
     - Fixed by a change of topology (X1): the second stage is an nfet pair with a tail, so its current is
       bounded by construction, and the follower has a current limit (X10). idd_overload reads 10.30 to
       10.57 uA extracted, always after -10 fC (``signoff run signoff/csa.toml --only drc,lvs,pex,spec``
       at 0259558, 2026-12-24). What follows is the history of the limits in series with ``m2n``, which
       were out of reach within the issue's rule that ENC, pm, idd, INL and charge gain keep
       their present worst within 1 e-, 1 deg, 0.2 uA and 0.1 %. Forty-one trial limits on the schematic
       are in doc/csa-hand-sizing.md (Overload, both rounds). A probe that splits the supply current by
       branch (Where the peak goes) shows that within 100 ns of -10 fC the charge itself adds 2 to
       2.5 uA whatever the second stage does: the pfet input opens as ``in`` drops 16 mV (0.9 to 1.6
       uA), the follower charges its load and falling nodes draw from vdd. On a rest current of 8.2 to
       8.8 uA this leaves the second stage's diode about 1 uA above its rest, within a factor of 1.5 of
       what the window needs. A limit in the source of ``m2n`` degenerates its gm in weak inversion by
       1/(1 + I/(n (Ilim - I))), so the loop loses 3 to 8 dB and inl_neg rises to 0.73 to 3.0 %; a
       1:2 or 1:4 mirror or a longer ``m2p`` costs 1 to 3.4 e- of ENC. A limit in the source of
       ``m2d`` alone keeps the window and INL (0.42 to 0.47 %) but raises the mirror's small-signal
       gain by 1 + r/(n (1 - r)), so pm falls 7 to 14 deg; a larger ``cx`` gives the margin back only
       at 2 to 2.7 e- of ENC, because the second stage's noise (11.7 e- of 33.3 at tt_27) grows as the
       first stage's gain falls. A matching limit on ``m2p`` lowers the output pole (59 to 61 deg), and
       one limit on both loses the operating point. A pfet limit between ``m2d`` and ``m2n`` needs two
       pfet VSGs under vdd, which 1.2 V cannot hold at sf_m40, and a clamp on ``x`` keeps the pfet
       input open, whose 1.5 uA then lasts for the whole overload. The one trial under 12 uA at
       every corner, G5 (11.51 uA), loses 5.1 deg and gains 2.8 e-; extracted, that would leave pm near
       the row's 60 deg. The overload bench now integrates with gear: the trapezoidal rule
       rang by up to 1.9 uA point to point with ``amp`` at the rail.
     - overload bench (``idd_overload``); window bench (``amp_top_v``); start-up bench (``idd_peak_ua``)
   * - V9
     - Review: the reset pair's ``mkb`` has 2 mV over its saturation voltage at sf_m40 with ``amp`` at the
       top of a -1 fC step (-5.9 mV in one of five samples), because ``kd`` sits at the VSG of ``mkd`` cold.
       Above about 0.72 to 0.80 V of vref the reset latches (``amp`` 1.197 V, 67 uA), which is what the op
       bench's high edge shows at five corners (D11).
     - medium
     - Not fixed. With vref at 0.6 V no latched state exists and the tran bench's steps recover; INL stays
       0.53 % or less. A shorter ``mkd``/``mkc`` or a lower-Vt mirror would lift ``kd``.
     - review's margin bench at sf_m40 and ff_m40; tran bench
   * - V10
     - Review: the pfet cascode bias sink ``mbc`` has 74 mV on it at sf_m40 against a saturation voltage
       of 71 mV (-9.6 mV in one of five samples, its current 20 % low), because ``vci`` lies near vss cold.
     - medium
     - Not fixed. A low ``mbc`` current lowers the replica's VSG and lifts ``vci`` a little, so the
       loop corrects in the safe direction; the pfet input keeps 294 mV or more at sf_m40.
     - op bench (``pin_vsd``) at sf_m40
   * - V11
     - Review: the servo holds ``gni`` with about 3 pA of authority. 2 pA of leakage into ``gni`` gives
       10.4 uA at tt_27; 5 pA either way puts the nfet input off or at 30 uA. The schematic models no
       junction leakage; with junction areas added it is fA at 27 C and about 1 pA per device at 85 C.
     - medium
     - Not fixed. The specification's corners stop at 27 C, where the error is 2.3 mV or less even
       hot with junctions added. A larger servo tail trades authority against its parallel noise.
     - review's leakage decks
   * - V12
     - Review: with ``fb`` held at 0.6 V instead of joined to ``amp``, the reset loop alone oscillates at
       86 kHz (tt_m40) and 98 kHz (ss_m40); the loop bench's phase near 180 deg on the plateau at -40 C
       shows the same right-half-plane pair.
     - low
     - No fix needed in use: the level above joins ``amp`` and ``fb``, and the closed loop has 75 deg or
       more on the schematic, 3.4 % step overshoot at most.
     - loop bench; review's open-fb deck
   * - V13
     - Review: leakage drawn from ``in`` moves the baseline 10.7 mV per pA and latches ``amp`` above 5 to
       10 pA (78 to 87 uA). The reset returns at most I_K/2, about 3.5 pA.
     - low
     - Not fixed; detector leakage is not in the requirements. A detector with pA leakage needs a larger
       reset tail.
     - review's leakage deck
   * - V14
     - Review: after a -10 fC overload the baseline keeps +2.3 mV at 10 ms (tt_27) and -3.8 mV (sf_m40).
     - low
     - None; the CR-RC shaper rejects it.
     - review's tail deck
   * - V15
     - Review: the second-stage mirror diode ``m2d`` runs at 71 mV at fs_27 (53 mV at +1 fC) against a
       saturation voltage of 69 mV, and ``m2p`` carries 2.9 times its current.
     - low
     - Not fixed. The second stage's current and the crossover move with it, but charge gain, INL and
       phase margin pass at fs_27.
     - tran and loop benches at fs_27
   * - V16
     - Start-up bench: at sf_m40 idd took 2.08 s to settle after power-up (0.04 to 0.31 s elsewhere).
       The pfet replica ``mrrb`` of the ``vbnf`` filter hung from ``ibias`` at 0.47 to 0.57 V, below the
       VSG that a narrow pfet needs cold, so ``gbn`` sat at vss and the replica carried 0.03 pA instead
       of 8 pA (0.55 to 1.4 pA at the other -40 C corners). ``vbnf`` then charged through ``mrfb`` at a
       fraction of a pA, and ``m2s`` and ``mfsink`` ran short (idd 7.0 to 8.0 uA) for about 2 s while
       ``amp`` was already at vref. The cell ended at the op bench's rest point.
     - medium
     - Fixed in 4ae3395 as V7 fixed ``vcif``: ``mrfb`` and ``mrrb`` are nfet_01v8 w 0.42 l 1 with the
       body at vss, and ``mrsb`` a pfet_01v8 w 0.42 l 10 source on ``kb1``. sf_m40 now settles in 36 ms
       (idd) and every row still passes in the sign-off. The 1 fC peak at the shaper rises 6 % at ff_m40
       and INL- there from 0.14 to 0.42 % (limit 2 %); the path has not been traced. ``mrrcn`` is
       starved at sf_m40 too (3.2 pA), but ``vcnf`` settles within about 50 ms.
     - start-up bench at the ten corners; ``signoff run`` at 4ae3395
   * - V17
     - vdd step bench: the pfet input's source is vdd while the detector returns to ground, so a supply
       step reaches ``in`` as about Cdet times the step, 0.5 fC per mV. ``amp`` is back within 10 mV of
       vref within 100 us only for steps of 0.2 to 4 mV, and within 3 ms for 8 to 10.8 mV (4ae3395).
       Larger steps move the nfet input's current, which only the servo restores, in 7 to 126 ms.
     - medium
     - None in the cell: at the five corners run, no step of up to 10 % either way loses the operating
       point, and every one ends at the rest point of the new supply. A pixel matrix must keep the csa
       supply quiet to well under a mV at the shaper's frequencies, by decoupling at the level above.
     - vdd step bench at tt_27, sf_m40, ss_m40, ff_27 and fs_27
   * - V18
     - Overload bench: after -10 fC ``amp`` is back within 2.5 mV of its rest level only after 21 to 29 ms at
       tt_m40, sf_m40 and ff_m40, against 1.4 to 2.8 ms at the other cold corners and 4.8 to 5.8 ms at
       27 C (extracted, 72b3fb2). While ``amp`` sits at vdd, ``x`` runs high and the servo
       sees a sense drop far from its reference, so it drives ``gni`` with its whole pA tail for as long
       as the overload lasts; afterwards the nfet input carries 0.4 to 0.8 uA less and ``amp`` undershoots
       by about 12 mV (sf_m40, the same schematic run), which the servo's pA tail takes back slowly. At sf_m40 ``gni`` sits 18 mV low
       while ``amp`` is clipped (``in`` has dropped 16 mV), still 5.8 mV low 5 ms after ``amp`` returns
       and 1.7 mV low at 20 ms. The filtered biases move less and return sooner: ``vbnf``, ``vcnf`` and
       ``vcif`` move by at most 2, 5 and 22 mV and lie within 0.5, 1 and 3.3 mV of rest 5 ms after.
     - low
     - Not fixed. The 12 mV undershoot is 0.05 fC of baseline and the CR-RC shaper passes little of a
       ms-long drift; a servo that holds still while ``x`` is out of range would shorten it. The pair
       stage (X1) leaves it where it was: after -10 fC ``amp`` returns in 20.6 (sf_m40), 22.1 (tt_m40)
       and 26.0 ms (ff_m40), against 1.5 to 6.7 ms at the other corners (extracted, the sign-off run
       at 0259558), because the servo, not the second stage, sets it.
     - overload bench, ``recovery_neg_us`` at every corner; a copy of the overload bench that also
       writes ``vbnf``, ``vcnf``, ``vcif``, ``gni`` and ``x``, run once at sf_m40 and tt_27 on the
       schematic of 72b3fb2
   * - X1
     - After -10 fC the nfet-into-mirror second stage drew 56 to 126 uA extracted (V8), against 12 uA.
     - high
     - The second stage is an nfet_01v8_lvt pair: ``m2a`` (gate ``x``, 2 fingers w 1 l 1) into the
       diode ``m2d``, and ``m2b`` (gate ``vrb``, 5 fingers) straight onto ``amp``, over a tail ``m2t``
       (6 fingers w 2 l 8 on ``vbnf``, 1.23 uA at tt_27). ``m2p`` has twice the fingers of ``m2d``. The
       stage does not invert, and however far ``x`` runs it draws no more than the tail's current.
       Extracted, every row holds at every corner and in the 30 samples: idd_overload 10.57 uA
       (sf_27), ENC 40.28 e- (fs_27) and 41.25 e- (sample 12), pm 72.88 deg (ss_m40), idd 8.69 uA and
       9.08 uA (sample 10), INL 0.33 % or less, open-loop gain at 10 Hz 74.09 dB or more, 166 to 249 mV/fC over corners
       and crossings, area 9663 um2 (the sign-off run at 0259558).
     - overload bench, ``idd_overload``; every row of ``signoff run signoff/csa.toml``
   * - X5
     - With the pair stage, ngspice's Newton, gmin and source stepping fail at some corner of some
       bench (the tran bench at ff_27 and the op bench at sf_m40 in the first trials; 1 to 5 of 210
       operating points at nearby temperatures, against none of 420 for ``m2n``). Its transient
       fallback then runs 10 us and stops with ``amp`` on the rail and ``x`` at 1.16 V (idd 5.3 uA),
       or at a state with idd -0.77 uA, and the bench reads that state. It is not a rest point: the
       reset returns I_K to ``in`` there, and a transient from it returns to rest in 0.38 ms. Operating
       points solved at fixed gmin from 1e-6 down show ``amp`` on the rail until 1e-10; the regulated
       point appears near 3e-12 for the pair stage against 3e-11 for ``m2n``, so the stepping must
       jump between the two. Our reading is that the railed branch of a bounded stage has no gain from
       ``x`` to lead Newton back.
     - high
     - ``[spice] init`` runs the fallback for 1 s in 1 ms steps (``optran 1 1 1 1m 1 0``), which powers
       the cell up past the slowest settle of the start-up bench (363 ms at fs_27) and lands within
       0.2 nA and 0.1 mV of the Newton point where both exist (ff_m40, the first trial). Every bench
       that reads an operating point includes rest.inc or rest_tran.inc and ends on an error line when
       ``amp`` rests more than 50 mV from ``vref``. No bench uses a ``.nodeset``.
     - tests/test_rest.py (49 and 51 mV each side, a transient that only starts away, a deck without
       ``amp``); start-up bench at the ten corners (settled and rest_state 1 at each)
   * - X6
     - The issue's trial pair (w 4 l 1, four fingers a side, 1 to 1 mirror) lost 12 deg of pm at the same
       crossover. A probe of the loop by stage at ss_m40 put the lag at ``amp``: the second stage's
       phase at the crossover was -21.4 deg against -10.3 for ``m2n``, while the mirror node's moved by
       3 deg. A 1 to 1 pair sends only half the tail through ``m2p``, which doubles the resistance at
       ``amp``, and the wide ``m2b`` adds its drain to ``amp``'s capacitance, so the output pole falls.
     - high
     - A narrow ``m2b`` (w 1) and a 1 to 2 mirror, so that the output branch carries about three
       quarters of the tail (0.95 of 1.25 uA at tt_27 in the opdev bench, ``m2p``'s VSD adding to the
       ratio of fingers).
       Schematic pm 79.8 deg at ss_m40 against 74.96 for ``m2n``; the sizer predicts 83.9 deg at tt_27
       against 83.9 in ngspice.
     - loop bench, spec rows pm and pm_mc; proof 1 (``also-sized size csa --dry-run --proof``)
   * - X7
     - With ``m2b`` on ``vref`` the tail had 43 to 136 mV of VDS, under its 71 to 91 mV vdsat at the cold
       corners, so its current was lower than its copy of the bias and the loop lost pm there. ``x`` also
       followed ``vref``, so the op bench, which walks ``amp`` across the window by moving ``vref``,
       moved ``x`` by 325 mV as well.
     - medium
     - ``m2b``'s gate takes ``vrb``, the VGS of a replica diode ``mbrd`` (nfet_01v8_lvt w 0.42 l 8 at
       the 0.22 uA of ``mbrp`` on ``vbp``), filtered as the other biases (``mrfr``, ``mrrr``, ``mrsr``,
       ``mcaprb``). The narrow replica runs at about ten times ``m2b``'s current density, so the tail
       sits at the difference of the two VGS: 109 to 153 mV extracted, and ``m2b`` keeps 134 to 178 mV
       of VDS with ``amp`` at the window's lower edge. ``x`` sits at 0.58 to 0.70 V, which leaves the
       pfet cascode 211 mV of VSD or more. The sizer predicts the tail's VDS at each corner and refuses a
       design that leaves it under vdsat plus 20 mV.
     - op bench (``tail_vds``, ``pair_out_vds_lo``); the sizer's tail check (a specification case that
       asks for 200 mV must be refused, tests/test_size.py)
   * - X8
     - Proof 1 on the pair stage: the open-loop gain at 10 Hz reads 81.6 dB predicted against 76.6 dB in
       ngspice and the follower's ENC 1.85 against 2.33 e- (0.791). A stage probe reads the second
       stage's gain at 22.7 dB against 24.2 dB predicted, so the tables' output conductance at ``amp`` is
       about 20 % low; the rest of that gain's miss lies at 10 Hz, where the servo begins to act.
     - low
     - Not fixed. Both stay in the proof-1 test as listed misses, which do not fail CI. gm of every signal
       device is within 2.1 %, pm within 0.1 deg and the ENC total 0.950 of ngspice.
     - tests/test_size.py (proof 1, listed misses ``test_proof1_dc_gain_within_3_db`` and ``ENC
       follower``)
   * - X9
     - The first layout of the pair stage put 57.5 fF of wiring on ``amp``, against 27.7 fF for ``m2n``'s,
       and extracted pm read 59.6 deg at ss_m40 (schematic 78.7 deg). The row placer counted every net's
       tracks alike, so ``amp``'s devices landed in rows far apart with a 100 um metal4 trunk between.
     - high
     - The record lists nets under ``short`` (``amp``, ``in``, ``gni``); the placer adds two tracks of
       cost for each channel a short net's trunk crosses. ``amp`` now carries 25.7 fF and ``in`` 143.5
       fF with the coupling to ``gni`` (172.7 fF when only ``amp`` was short); extracted pm 72.88 deg and
       ENC 40.28 e- at worst.
     - tests/test_layout.py (a short net's cost by hand, the record's list); the sign-off run
   * - X10
     - After -10 fC ``amp`` slews at about 22 mV/ns and the follower charges its 100 fF load with 2.1 uA
       over rest (ff_m40, a probe of each supply lead on the first pair trial); with the pfet input's
       1.2 to 1.5 uA this put the peak at 11.5 uA, 0.5 uA under the row.
     - medium
     - ``mfl``, two fingers of pfet_01v8_lvt w 4 l 4 on ``vbp`` in the follower's drain, limits its
       current to about 0.44 uA. At rest it is in triode under the follower's 0.22 uA, so it adds no
       current; by hand a 1 fC step needs about 0.2 uA of it (200 mV on 100 fF in 100 ns). The peak fell by about 1 uA.
     - overload bench; tran bench (rise, INL at ``out``)
   * - X2
     - The benches did not read the specification: every csa bench wrote ``cdet in 0 500f``, and the
       peaking sat in the shapers of the noise and tran decks and in enc.py. A design sized for another
       detector was signed off at 500 fF and 1 us, and with the noise deck's shaper changed alone,
       proof 2 read 29 % off. The noise bench's transient covered an output peak only up to about 2.4 us.
     - high
     - The sizer copies the detector, full scale and peaking into the record (``bench``), ``make
       views`` writes them as ``.param cdet qfull peaking`` into cells/csa.bench.spice, and
       signoff/csa.toml includes it in every bench. The shapers take ``peaking``, the noise and tran
       runs last 2.5 and 3 peaking times, the tran bench sweeps tenths of the full scale, and enc.py
       reads the peaking that the noise run simulated. With the locked specification every row reads
       the same on the schematic at all ten corners; proof 2 reads 0.028 % at 2 us.
     - tests/test_generalise.py (five copies, the deck ngspice ran); ``proof2_long``; tests/test_bench_post.py
       (proof 2 at 2 us, and the same spectrum weighted at 1 us, which must fail); tests/test_netlist.py
   * - X3
     - ``make views`` after ``also-sized size csa`` copied the netlist that the sizer had left in
       build/views, written by the Jinja2 fallback where the sizer ran outside the venv, because make
       took it as newer than the record. A committed fallback netlist then failed the ``rebuilt`` check.
     - medium
     - The sizer writes the record alone, and make writes every view, by the Hdl21 path where the venv
       exists.
     - tests/test_size.py (``test_size_leaves_the_views_to_make``); .ci/run sizes, runs ``make views``
       and compares the record, netlist, bench conditions and layout with the committed ones
   * - X4
     - Plan review: the sizer's pm estimate ran 4.7 to 5.7 deg over the schematic and about 20 deg over
       the extracted figure, and the crossover was predicted 11 to 15 % low.
     - medium
     - On the pair stage the estimate reads 83.85 deg against 83.88 on the schematic at tt_27 and
       within 1.5 deg on five other specifications; extracted, the worst pm is 72.88 deg (ss_m40). The
       crossover bound (2.1 MHz) stands in for the wiring at ``amp``. Reading each net's wiring from
       the last extraction is not built.
     - tests/test_generalise.py (pm within 5 deg); proof 1 in tests/test_size.py
   * - X11
     - A specification that no design meets ended in "no design reaches the ENC target: the choices
       give 49.4 e- against 45 e-", naming neither the best design nor the input to move.
     - low
     - A refusal gives what the nearest design lacks, its ENC, pm, idd and crossover, and the inputs
       that bound it: for the ENC target, the part of the ENC that leads and the budget, peaking or
       detector that moves it. The record is left as it was.
     - tests/test_size.py (seven refusals, each naming its bound; the nearest design picked in both
       orders)
   * - X12
     - The proof-1 table of the first sized design in doc/sizing.md gave pm 82.53 deg and plateau
       41.97 dB, from 217e349's netlist without diffusion; the same record netlisted with each
       finger's diffusion reads 80.65 deg and 36.71 dB at tt_27 on the schematic.
     - low
     - The table is marked as that netlist's, with the figures of the record netlisted today beside
       it. The table of the committed design comes from ``also-sized size csa --dry-run --proof
       --corners`` at beb88dc.
     - doc/sizing.md; tests/test_size.py (proof 1)
   * - X13
     - At a 250 fF detector the sized design reads 32.6 e- at tt_27, no better than at 500 fF. The
       feedback factor rises, the crossover would pass the sizer's 2.1 MHz bound, and the sizer's only
       way to lower it is a larger input: the pfet input takes 103 fingers in weak inversion.
     - medium
     - Not fixed. cx and the second stage's current are the record's; searching cx, or a bound set
       by the wiring at ``amp`` rather than a fixed crossover, would let a small detector keep a small
       input. The prediction holds (0.987 of ngspice).
     - tests/test_generalise.py (``detector_250f``)
   * - T6
     - The overload bench's figures are our own: a peak taken over the wrong span, the lesser of two peaks,
       an ``amp`` that never returns or a short or garbled trace would each give a wrong idd_overload.
     - medium
     - tests/test_overload.py writes traces with a peak just under and just past 12 uA, two peaks of
       unequal height in both orders, a surge 6 ms after a charge (outside its 5 ms), recovery of both
       signs, an ``amp`` 2.4 and 2.6 mV off rest at the end, one that never returns, a missing, short and
       garbled trace; the last four must fail. A test also reads the charges and stop time from the deck.
     - tests/test_overload.py in the README's test command
   * - W1
     - Plan review: at the hold edge an equal-sized gate pull-down cascode sees 2.01 to 2.06 V of VDS at
       -40 C with the gate at 2.2 V.
     - high
     - The cascode ``mgc`` is five times the pull-down ``mgd`` (cells/th.json). The stress bench runs the
       hold edge at 50 ps. On the sized cell it ran at all ten corners and the four crossings, and at each
       the worst was ``msw``'s VGD at the track edge (1.901 V at most, fs_m40), not the cascode
       (doc/th.md, Figures).
     - stress bench (benches/th/stress.sp, benches/th/stress.py, tests/test_stress.py) in
       ``signoff run signoff/th.toml``, which ``make test`` runs; pending ``th:spec:vstress`` until the
       layout exists
   * - W2
     - Plan review: VGS = (Cb vdd - Cp Vin)/(Cb + Cg + Cp) falls with the input, so a boost capacitor of
       ten times the gate and parasitics spreads Ron by 30.5 % at fs -40 C.
     - medium
     - ``cb`` is a 7 by 7 um MIM, 102 fF, against 4.0 fF of gates and 3.1 fF of parasitics on the
       boosted net (the sizer's Cg from the tables, and Cp from the boosted VGS of an ngspice run), so Cb
       is over 20 Cp + Cg = 66 fF. The sizer predicts a spread of 6.8 % at worst (fs_m40); the ron bench
       reads 2.37 to 4.26 % over the ten corners (fs_27 the worst) and 4.13 % at most at the crossings.
     - ron bench in ``signoff run signoff/th.toml``; tests/test_size_th.py (Ron and the spread against
       the bench at tt_27)
   * - W3
     - Plan review: the generator wrote no ad, as, pd or ps, so the schematic had no junctions and the
       pedestal at 1.0 V rose by a third with them.
     - medium
     - Both generator paths write ad, as, pd, ps, nrd and nrs for every finger from the kit's 0.29 um
       diffusion (netlist.diffusion), and the committed csa netlist carries them.
     - tests/test_generate.py (the small record by hand, both paths alike for csa, the small record and th)
   * - W5
     - Stress bench with 1 ns clock edges: at the track edge, with 0.2 V held and a 1.0 V input, the
       boosted gate reaches the input plus about 1.19 V before ``out`` follows, so ``msw``'s VGD peaks at
       1.990 V at fs_m40 and 1.953 V at ss_m40 (limit 1.95 V; 1.865 at ff_m40, 1.774 at sf_27; the hand
       draft, run named in doc/th.md).
     - high
     - ``also-sized size th`` takes the largest boost capacitor whose gate at the highest input, over a
       drain still at the lowest, stays 50 mV under the limit (1.894 V predicted, with a 7 um MIM of
       102 fF, VGS 1.1 V), and cells/th.json holds that design. The stress bench with 50 ps edges reads
       1.601 to 1.901 V over the ten corners (fs_m40 the worst), the price being Ron about 8 % higher
       than the draft's at 0.2 V (1533.0 against 1411.7 ohm at tt_27).
     - tests/test_size_th.py (the largest capacitor within the bound); stress bench; pending
       ``th:spec:vstress`` until the layout exists
   * - W6
     - The th's benches stopped with "timestep too small" at most corners, on the branch current of
       ``vdd`` or ``vclk`` or on the pocket, at inputs of 0.5 V and above. The kit's p-well to deep
       n-well diode gives its series resistance as 900e-12 ohm per um2, so the 20 um2 pocket has 45
       pico-ohm in series with its junction, 2.2e10 S from the pocket to an inner node. A solution holds
       a node's voltage to about a part in 1e16 of itself, so with the pocket at 1 V the current in that
       conductance is known to some microamperes. With an otherwise identical copy of the model whose
       series resistance is 0 or 900 ohm um2 (a diagnostic, never in the product) a stalled run finished
       in seconds; with the kit's model no option helped (abstol, rshunt, KLU, pivtol, pivrel, trap,
       maxord, chgtol, trtol, a smaller step), nor did 100 ohm loads on ``vdd`` and ``clk``, which
       were committed at 6fa4cf2 and left the ron bench stopping at 0.5 to 0.7 V.
     - high
     - The diode stays on the body net. Every th bench puts its ground on the input (``vref in 0 0``,
       the level from ``in`` down to ``vss``), so the pocket sits at 0 V while the cell tracks and its
       rounding is small; no voltage of the cell changes. The loads are gone. The ron, pedestal and
       peak benches run at reltol 1e-4, which reads Ron within 0.5 ohm and the pedestal within 3 uV of
       1e-5 at tt_27. Every bench now runs at all ten corners and the 30 samples, the whole
       ``signoff run signoff/th.toml`` in 26 s on six cores. The droop bench's figure (16 uV at most)
       is set by the tolerance (-15.9 uV at reltol 1e-4 against -7.6 uV at 1e-5, ff_27), 25 times
       under its limit.
     - ``signoff run signoff/th.toml`` in ``make test`` (doc/th.md, Bench numerics and Figures)
   * - W7
     - The sizer's droop through the input's move after the hold edge takes the largest off-state
       drain-to-source capacitance of the specification's source_drain table (12.95 aF at 0.2 V) times
       the whole move, 10.6 uV for the sized cell. With the drain held at 0.2 V that capacitance falls
       under 0.2 aF once the source is 50 mV above it, and a transient of one off finger on the sized
       Ch, input moved from 0.2 to 1.0 V in 1 us at reltol 1e-6, moves the held node by 0.2 uV.
     - low
     - Kept as an upper estimate, said so in the sizer's report and doc/th.md: it is 40 times under the
       droop limit, and the bench's figure is set by the solver's tolerance. The test holds the
       estimate by hand (12.95e-18 * 0.8 / 0.981e-12 = 10.56 uV), the table against its ac run within
       2 %, and the transient under a tenth of the estimate; it does not check the estimate within a
       factor of 2 of the transient, which it is not.
     - tests/test_size_th.py (``test_the_droop_from_the_move_by_hand``,
       ``test_the_source_drain_table_matches_an_ac_run``,
       ``test_the_droop_from_the_move_bounds_a_second_simulation``)
   * - W8
     - Crossings, passives against transistors: the pedestal reads 1.457 mV at ss 27 C with
       capacitors low (limit 1.6 mV), against 1.363 mV at worst over the ten corners, because Ch is
       smaller there. The sizer's corners do not cross passives with transistors, so its 1.2 mV target
       holds the margin only by the target's own room.
     - low
     - No change: every row holds at the four crossings (ron_spread 4.13 % at most, vstress 1.812 V at
       most, ff -40 C with passives high). The sizer does not model the MIM corner.
     - ``signoff sim signoff/th_cross.toml ron pedestal stress --schematic --samples 0`` (doc/th.md,
       Figures), outside CI
   * - Y1
     - Proof 3 needs a fixed seed, but ngspice 45 seeds its trnoise generator from its process id at
       start-up: with ``set rndseed``, ``.option seed`` or ``setseed``, in the control section or in
       .spiceinit, two runs of the same deck drew different noise.
     - medium
     - also_sized.proof3 runs ngspice as the first process of a new PID namespace (``unshare --user
       --map-root-user --pid --fork``), so every run draws the same noise; records of repeated runs were
       equal byte for byte. Where unshare cannot make the namespace, the proof stops with a one-line
       error rather than run unseeded.
     - tests/test_proof3.py (the real proof, and the doubled amplitude, which fails)
   * - Y2
     - Proof 4's T is the loop bench's plateau_db, but the csa's loop gain has a peak rather than a
       plateau: on the schematic at tt_27 it rises at about 20 dB a decade to 35.0 dB near 38 kHz, where
       the reset's own loop lets go, and falls towards the crossover along the amplifier's dominant
       pole. A step on the test capacitor peaks about 0.5 us later and sees the smaller T of those
       frequencies. On the schematic the proof holds at 1.27 % below (Ctest/Cf) T/(1+T), but it checks T
       only weakly there, because T/(1+T) is within 1.8 % of 1 either way.
     - medium
     - None yet; see Y7 for the extracted netlist, where it fails. The behavioural case at A0 = 60 dB
       (T = 7.9, a flat plateau) is the test that T/(1+T) is applied.
     - tests/test_proof4.py (the behavioural loop, Cf and Ctest swapped, either side of 2 %)
   * - Y3
     - On the extracted netlist a wiring capacitor lies beside each of Cf and Ctest (0.343 fF between
       ``fb`` and ``in``, 0.346 fF between ``in`` and ``test``), 8.5 % of each 4.03 fF MIM. Read from the
       MIMs alone, Cf and Ctest would each be 8 % low.
     - low
     - also_sized.proof4 adds every capacitor between the same two nets to the MIM.
     - tests/test_proof4.py (``test_wiring_between_the_plates_adds_to_them``)
   * - Y4
     - ngspice ignores ``mf`` on the kit's MIM subcircuit: with ``mf='2'`` on Cf the step at ``amp`` did
       not change.
     - low
     - also_sized.proof4 refuses a MIM with m, mult or mf other than 1, and the generators write mf 1.
     - tests/test_proof4.py (the bad inputs)
   * - Y5
     - The CI tables held noise at tt 27 C only, so ``also-sized verify`` could not predict the ENC at
       any other corner (``OffGrid``: no noise columns).
     - medium
     - specs/lut_ci.toml builds noise at all ten corners: 65 s instead of 41 s on two cores.
     - tests/test_verify.py (the prediction at tt_m40 against ngspice)
   * - Y6
     - The predictions at a corner other than tt_27 had no check of their own: a sizer reading the
       tables at the wrong corner or temperature would print plausible figures.
     - medium
     - ``Sizer.at_corner`` reads every table at the corner with the sizing's fingers. A test holds it at
       tt_m40 against ngspice's figures on the schematic (gm of ``min`` and ``mni`` within 5 %, which
       the 17 % between 27 and -40 C would break, idd within 5 %, pm within 3 deg, crossover within 25
       %, ENC within 20 %, charge gain within 5 %), and at tt_27 against the sizer's own figures.
     - tests/test_verify.py; tests/cases/verify/tt_m40_schematic.toml
   * - Y7
     - Proof 4 on the extracted netlist at tt_27 (``also-sized verify``): plateau_db reads 30.3 dB at
       6.6 kHz (T = 32.6), Cf and Ctest 4.376 and 4.379 fF with their wiring, so the formula gives 0.9709,
       and the step gives 0.8930, 8.03 % below (limit 2 %). The charge gain at ``amp`` drops by the same
       share, 204.3 mV/fC against 240.3 on the schematic. The loop bench's own trace shows why: the 30.3
       dB is a resonant peak with the phase at +60 deg, and from 30 to 300 kHz, the band of the
       step's rise and peak, ``|T|`` falls from 18.5 to 12.6 dB and ``|T/(1+T)|`` from 0.895 to 0.885,
       around the step's 0.893. Wiring from ``in`` to nets that move with ``amp`` (out 0.079 fF at 0.82
       of amp's step, x 0.816 fF at 0.075, ks 0.113 fF at 0.057, a probe of the proof's deck) adds only
       about 0.13 fF, 3 % of Cf.
     - medium
     - Not fixed, and not shown out of reach: plateau_db, the largest ``|T|`` between 1 kHz and the
       crossover, is the plan's T, and the csa's loop has no flat plateau for it to find. Pending
       ``also-sized:proof4`` holds the figures. The rows of the specification are met (charge gain 169.9
       to 245.7 mV/fC against 125 to 500).
     - ``also-sized verify csa`` (doc/csa-datasheet.md, Proofs 3 and 4; the loop trace of its tt_27 run);
       pending ``also-sized:proof4``
   * - Y8
     - The sizer predicts the schematic, so beside the extracted netlist its loop figures run high: at
       tt_27 the loop-gain peak 37.8 against 30.3 dB, the crossover 2.04 against 1.48 MHz, the charge
       gain 244.8 against 204.3 mV/fC, the ENC 32.3 against 41.1 e-, while gm, idd and pm stay within
       6 %. The wiring at ``in`` (57 fF to vss, 78 fF beside ``cc``) is not in its input capacitance.
     - low
     - None: proof 1 holds the sizer against the schematic, and the datasheet prints the extracted
       ratios so that the gap is seen; the sizer's ENC target of 45 e- leaves room for it (40.3 e- at
       worst after extraction).
     - doc/csa-datasheet.md (Predictions beside ngspice)
   * - K1
     - The specification asks for a guard ring around each input device and a grounded shield along
       ``in`` and every net the record lists as shielded (``gni``), and signoff's DRC and LVS pass a layout
       without either.
     - high
     - also_sized.layout_rules reads the GDS with KLayout: each input's fingers inside one closed tap
       ring of the right type, contacted along its length and joined to its body net, and every edge of
       a shielded net facing vss on the same layer within the spacing another wire would need, or a vss
       plane above or below, with 1 um of bare edge allowed per net and layer (doc/layout-rules.md).
       Three planted patches open the pfet input's ring, unshield a stretch of ``in`` and unshield
       ``gni``, and each fails the check by name.
     - ``make layout-rules`` in ``make test``; tests/test_layout_rules.py; [[fault]] input_ring_open,
       in_unshielded and gni_unshielded in signoff/csa.toml
   * - K2
     - Each guard drop beside an input drop stops at the track's edge, 0.17 um from its centre, while the
       input drop runs on to the via's overhang, 0.19 um, so 20 nm of the input drop is bare on each
       side: 0.240 um on ``in`` and 0.160 um on ``gni`` in metal2 today. With about 25 drops on one net
       the sum would pass the check's 1 um tolerance.
     - low
     - Not changed: the check reports every stretch with its place, and the tolerance stands. The
       generator can carry the guard drops to the overhang when a net grows that many drops.
     - ``make layout-rules`` (doc/layout-rules.md, today's figures)
   * - U1
     - The README's ``out`` window matched neither netlist, the 10 Hz gain was called DC gain, and no
       document bounded DC leakage at ``in``.
     - low
     - Restated from the extracted runs.
     - op and ac benches in ``also-sized verify csa`` (doc/csa-datasheet.md)
