Design review
=============

This table carries every finding, DR1 to DR26, of "Design review of the architecture" to the test or run in this repository that covers it. Where that test or run does not exist yet, the last column names its row on signoff/pending exactly as it is written there. DR11 to DR15 were found by a second review that read the plan, and were checked by reasoning and, for DR11, by a coupled-filament calculation. DR16 to DR19 come from a review of the changed plan. DR20 to DR22 come from measurements of the landed spiral, sizing crate and primitives against references kept outside the project and from a probe of signoff, DR23 to DR25 from a third review of the changed plan, and DR26 from a comparison of the spiral model's inductance with filament solves made outside the project and with the project's own filament calculation. The figures in the failing cases are those of the review's own runs and calculations, as "Design review of the architecture" gives them, and the figures of this repository's runs are in the section on study runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - DR1
     - critical
     - At a loaded Q of 1.5 to 3, taking the outer turn off a 10 nH series spiral (leaving 7.15 nH) lowered the output power at slow_hot by only 0.3 to 0.7 dB, to 6.24 to 6.52 dBm, which still meets 5 dBm. Doubling the MIM alone cost 1.5 to 4.6 points of efficiency (47.6 to 51.3 % at slow_hot). Neither fault would fail its row, so the faults check would fail.
     - The sizing study predicts both faults at every corner before layout. The doubling fault adds MIM equal to the whole sized shunt capacitance, and the turn is taken from the series spiral. Where the named row still cannot fail, the fault names the tuning row tran.von_pct and the named row is listed as a miss. The design is not weakened to catch a fault.
     - ``unbuilt:fault:shunt_capacitance_doubled``, ``unbuilt:fault:spiral_turn_removed``, ``unbuilt:study:stage_sizing``. The tuning row tran.von_pct is printed by benches/tran.sp as a reported row of signoff/classe.toml (11.7 to 16.8 % on the schematic) on the schematic until the layout exists The crate's fault predictions at every corner are in doc/stage_sizing.md, section Fault predictions: the doubled shunt raises the efficiency and the turn removed raises the output power at every corner, while von_pct moves from at most 17 % to 44 to 64 %, and one transistor-level run at typ confirms the first.
   * - DR2
     - critical
     - The gate drive couples through the switch's gate-drain capacitance into the load. At slow_hot the gain at 0.8 V falls by 1.5 dB while the floor at 0.2 V stays, so AM-AM from 0.2 to 0.8 V reached 1.04 to 1.13 dB against the 1 dB limit (0.71 dB at typ). A spiral Q of 40 only brought it to 0.91 dB.
     - The sizing crate's switch carries a gate-drain capacitance driven by the gate waveform. AM-AM at slow_hot is a sizing target of at most 0.8 dB before layout, and the feedthrough is reduced by a lower swing, a narrower or longer switch, a slower edge or neutralisation.
     - The crate part is covered by the test ``gate_drain_feedthrough_at_low_supply`` in crates/sizing/tests/ngspice.rs, in which the stage network with 100 fF from a 1.5 V trapezoidal gate to the drain, sized at 0.8 V and solved at 0.15 V, gives the output power and peak switch voltage of ngspice within 1 %, and setting the capacitance to 0 moves the output power by more than 10 %. The AM-AM floor of the sized stage and the pre-layout run at slow_hot wait for ``unbuilt:study:stage_sizing``.
   * - DR3
     - critical
     - A tran run of 80 periods at a step of 1/400 period took 242 to 328 s with the driver and RC in the netlist. Fifteen separate amam runs per corner made one deck take 27 to 82 minutes, beyond signoff's 30-minute bench default and the 60-minute CI limit.
     - The benches are short forms. Tran runs 30 periods with a 2 ns supply ramp, amam is one transient per corner with VDRAIN stepped through 15 levels of 12 periods, and vamodel steps through the 14 midpoints. Each bench sets ``minutes`` from a timing of the extracted netlist, and the driver uses few, wide fingers.
     - The short forms are benches/tran.sp (50 periods) and benches/amam.sp (one transient of 15 levels of 12 periods per corner), which ``signoff run signoff/classe.toml`` runs at three corners in parallel, with ``minutes`` set from the timing of ``make bench-timing`` on the schematic (doc/benches.md, section Run time). The stepped sweep agrees with separate runs at 0.20, 0.50 and 0.80 V within 0.0012 dB in ``make stage-checks``. The driver is two stages of few, wide fingers (doc/driver.md). The timing on the extracted netlist waits for ``unbuilt:study:bench_timing``, and the vamodel bench for ``unbuilt:bench:vamodel``.
   * - DR4
     - critical
     - sg13_hv inverters on a 0.75 pF gate gave 10 to 90 % edges of 45 to 60 degrees at best, never 20, and whole chains drew 120 to 400 mW. At slow_hot a taper-2 chain's duty drifted to 0.62 to 0.84, and at 0.84 the modelled stage fell to 1.3 dBm and 6.6 % with a 3.37 V peak. The crate's transition range ended at 60 degrees.
     - The transition is the article's active stage (switch current falling from 90 to 10 % at turn-off), measured on the schematic. The driver aims near 20 degrees, and the study reports the transition, gate edge and driver power it reaches. The gate duty must stay within 50 plus or minus 3 % at every corner as a project row. The crate accepts transitions up to 180 degrees and a simulated gate waveform.
     - The driver study of doc/driver.md (``make driver-study``) reports the transition, the gate edges, the duty and the VDRV power of five chains at three corners; the chosen chain reaches 59 to 61 degrees, not 20, which stands as ``miss:classe:edge_deg``. The project's row tran.duty_pct in signoff/classe.toml holds the duty within 47 to 53 % on the schematic at every corner (48.9 to 51.1 %), and tran.edge_deg is printed as a reported row (53.2 to 57.8 degrees). The crate takes the study's 60-degree transition and gate waveform in the record of sizing/classe_pa.toml. The duty row waits for the layout in ``classe:spec:duty``.
   * - DR5
     - major
     - "SG13G2 Process Specification" rates VGS at 3.3 V maximum at 27 C only for L of at least 0.6 um (HV NMOS) and 0.5 um (HV PMOS). The plan drew L = 0.45 um and had a fast VDRV corner of 3.63 V, and signoff does not judge voltages across devices.
     - VDRV is 2.85 to 3.15 V in the locked corners. The primitives' checks refuse an NMOS gate shorter than 0.6 um and a PMOS gate shorter than 0.5 um. A locked binding row holds the switch's peak gate-source voltage at 3.3 V or below.
     - The NMOS length is covered by the Rust test ``length_at_the_rating`` in crates/cells/src/switch.rs, in which the Switch check refuses 0.595 um with the citation of "SG13G2 Process Specification", section HV-NMOS, and accepts 0.6 um. The PMOS length is covered by the same test, in which the check of an sg13_hv_pmos Switch refuses 0.495 um with the citation of section HV-PMOS and accepts 0.5 um. The Mirror and the CentroidPair, which draw both polarities, hold the same bounds in their tests ``length_and_finger_width_limits`` in crates/cells/src/mirror.rs and ``length_at_the_rating`` in crates/cells/src/centroid_pair.rs. The driver is ``unbuilt:cell:driver``. The peak gate-source voltage row tran.vgs_peak_v is met on the schematic (2.66 to 3.19 V) and waits for the layout in ``classe:spec:vgs_peak``.
   * - DR6
     - major
     - A design with 160 fF of MIM, an excess reactance of 0.6 R and a loaded Q of 2 met every row at slow_hot with a 2.59 V peak, but peaked at 3.03 V at typ and 3.59 V at fast_cold, where the loss is lowest and the MIM is 10 % low. Sizing at slow_hot alone misses this.
     - The sizing judges every row at every corner, the peak voltage at fast_cold in particular, with room for extraction (peak at most 3.1 V before layout).
     - ``unbuilt:study:stage_sizing``. On the schematic of the first design point, sized at typ alone, the peak drain voltage is highest at fast_cold (2.82 V) and the efficiency lowest at slow_hot (38.7 %, ``classe:spec:drain_eff/schematic``). The crate's fixed evaluation of the present design gives its highest peak drain voltage at fast_cold, 2.79 V (doc/stage_sizing.md, section Evaluation at every corner).
   * - DR7
     - major
     - A Pade-13 exponential in SI units gave R I0 / Vcc of 0.5577 at Q = 10^4 and 0.2335 at Q = 10^6 (condition number 4e15) against 0.5768. A true choke made the feed-current row of I - Phi zero, so the article's own case would be refused as singular.
     - The state is normalised and the matrices are balanced. The choke is a constant current set by the mean drain voltage, and Q is finite up to 10^6.
     - The tests ``loaded_q_converges_on_the_choke_solution`` and ``growing_dc_feed_converges_on_the_choke`` in crates/sizing/tests/article.rs. In the first, the six constants of "Class E with shunt capacitance" approach the closed forms as 1 / Q from Q = 10^3 to 10^6, and the value extrapolated from 10^5 and 10^6 lies within 10^-6 of them. In the second, a dc feed of wL/R = 10^2 to 10^8 approaches the choke solution at Q = 10^3 and 10^6 and ends within 10^-6 of it. The constants themselves are held to their printed digits at Q = 10^6 by ``constants_of_class_e_with_shunt_capacitance``.
   * - DR8
     - major
     - The series spiral's far end, at the C0 node, has about 85 fF or more to substrate and swings about 1.8 V, and the planned four-state network had no such node. Adding 100 fF there cut efficiency from 61.2 to 56.5 % at typ, and from 52.1 to 43.5 % at slow_hot with 300 ohm of substrate resistance. The switch and the spirals' drain ends already give 290 to 470 fF of the 454 to 489 fF that the network needs.
     - The crate takes any linear netlist, so both ends of each spiral are nodes with their own substrate capacitance and resistance. The shunt sum counts every part at the drain, and the spiral model states its substrate values with their derivation.
     - The crate part is covered by the test ``stage_with_spiral_ends_as_nodes`` in crates/sizing/tests/ngspice.rs, in which the stage network, with 40 fF and 85 fF to substrate through 300 ohm at both ends of each spiral, the bypass and the supply's 1 nH and 0.2 ohm, is sized by the crate and gives the output power, drain efficiency and peak switch voltage of ngspice within 1 %. The spiral model states its substrate values with their derivation in doc/spiral.md, section Substrate and shield, and the test ``capacitance_agrees_with_magic`` in crates/cells/tests/spiral_model.rs compares its capacitance to substrate, with the fringe, with Magic's extraction of the four sweep spirals. The model lies 53 to 140 % above Magic as the kit sets it up, because Magic counts no perimeter capacitance at the nofill layers over the IND marker, and 10 to 31 % below Magic with those layers erased. The four cells stand, each with its figures, as ``miss:spiral:magic_capacitance:spiral_n2_w8000_s2000_d70000_tm2_utm1``, ``miss:spiral:magic_capacitance:spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs``, ``miss:spiral:magic_capacitance:spiral_n4_w20000_s5000_d160000_tm21_utm1`` and ``miss:spiral:magic_capacitance:spiral_n6_w10000_s3000_d140000_tm21_utm1_pgs``. The shunt sum of the sized stage waits for ``unbuilt:study:stage_sizing``.
   * - DR9
     - major
     - At slow_hot the switch resistance is 37 % above typ and the spirals' 1.41 to 1.49 times. At typ the loss splits about equally between the switch, the dc-feed spiral and the series spiral (0.89, 0.86 and 0.76 mW), so a budget of the series spiral alone undercounts by about 2 times, and the rsat estimate runs 2 to 3 times low at this Q. A 10 nH feed left only 0.5 dB of power margin at slow_hot in an ideal model.
     - The budget counts all three losses at every corner. A dc feed of 3.5 to 5 nH is recommended for 1.2 to 1.8 dB more margin. Spiral Q and substrate loss are set from a slow_hot run with the real driver.
     - The crate gives the loss of every resistive element and of the switch (``losses_w`` of the record of ``pemrf size``), and the test ``stage_with_a_switching_transition`` in crates/sizing/tests/balance.rs holds their sum to the supply power. The rsat comparison of doc/sizing.md, on the ideal L-type network with filter at 2.4 GHz, 50 ohm and 0.8 V, gives a switch loss of 0.91 to 1.44 times the estimate over a loaded Q of 1.5 to 10^6 and r_sat of 0.5 to 10 ohm, not 2 to 3 times, and the stage's own comparison and loss split wait for ``unbuilt:study:stage_sizing``. doc/stage_sizing.md, section Losses, splits the present design's loss by element at every corner from the crate's fixed evaluation (the switch 3.9 to 4.1 mW, the feed spiral 1.05 to 1.16 mW, the series spiral 0.77 to 0.81 mW) and gives the switch's loss as 3.3 to 6.5 times the article's estimate, most of it from the 60-degree transition.
   * - DR10
     - major
     - The Verilog-A model is a table measured at the amam bench's 15 points, and the planned check compared it at the same 15 points, so it would pass whatever the model did between them. Between 0.10 and 0.15 V the gain changes by 1.8 dB.
     - The vamodel bench compares at the 14 midpoints from 0.125 to 0.775 V with VDRAIN stepped during the run, and compares no table point.
     - ``unbuilt:bench:vamodel``, ``unbuilt:view:verilog_a_model``
   * - DR11
     - critical
     - The spiral's 2.4 GHz resistance was planned as its dc resistance times a skin factor for the 3 um metal alone, so a wider conductor always looked better. In a multi-turn spiral the field of the neighbouring turns crowds the current towards the conductor edges and the inner turns. A coupled-filament calculation of a 4-turn, 20 um wide spiral at slow_hot gave 1.61 times dc on TopMetal2 and 2.20 times with TopMetal1 in parallel, against 1.35 from the skin factor, and the best reachable Q within 400 um is about 23 to 25 at typ, short of the 30 the budget had assumed.
     - The spiral model carries a crowding factor in width, spacing, turns, frequency and the corner's resistivity, checked at one geometry and every corner against the project's own coupled-filament calculation within 10 %. The width is taken from the model, the outer diameter is spent within the area budget, and TopMetal1's sheet resistance follows the corner by a stated map.
     - The spiral model (crates/cells/src/spiral/model.rs) multiplies the winding's dc resistance by the exact skin factor of the metal's thickness and by a crowding factor in width, spacing, turns, frequency and the corner's resistivity, fitted to the project's coupled-filament calculation (crates/cells/src/spiral/filament.rs) over 20 geometries with this case left out. The tests ``topmetal2_model_meets_the_filament_calculation`` and ``topmetal2_topmetal1_model_meets_the_filament_calculation`` in crates/cells/tests/spiral_crowding.rs hold the model within 10 % of the calculation for this case at every corner, and doc/spiral.md gives the figures and the Q table with crowding. TopMetal1's sheet resistance follows the corner by the stated map in ``metals::sheet_resistance``. The calculation now ends its filaments on the mitre line of each joint (DR20), and the fit and the comparison are made against it.
   * - DR12
     - major
     - With RFIN resting high and VDRAIN present the switch stays on, and the dc feed carries VDRAIN over the switch and feed resistance. The first turn-off after a restart dumps that current into the drain capacitance, and the planned tran bench ramped VDRAIN only while the drive ran, so vds_peak_v could not see it. A study run on the stage switch, given below, confirms the case.
     - RFIN is low whenever the drive is stopped and VDRAIN is present. A weak pull-down on the driver's input holds an undriven RFIN low, the datasheet states the rule, and the tran bench stops the drive with RFIN low and restarts it at VDRAIN 0.8 V inside the run that vds_peak_v covers. RFIN held high is outside the interface and is measured once as an abuse case.
     - The study benches/studies/rfin_high_restart.sp (below). The block carries a 50 kohm rppd pull-down on RFIN (XRPD in doc/classe_pa.md), and benches/tran.sp holds RFIN low for 5 periods after period 30 and restarts the drive at VDRAIN 0.8 V within the run that tran.vds_peak_v covers (2.20 to 2.82 V on the schematic). The pull-down holds RFIN low only while VDRV is steady, so the Ports table of classe_pa orders the supplies. The abuse case and the datasheet wait for ``unbuilt:study:rfin_high_abuse`` and ``unbuilt:view:datasheet``.
   * - DR13
     - major
     - The corner crossings ran tran only and left out sf, fs and ss at 85 C with VDRV 3.15 V. AM-AM is set by the gate feedthrough, which grows with the gate swing, while slow_hot has the lowest VDRV, so the largest swing at the lowest gain was never simulated. sf and fs pull the inverters' rise and fall delays apart, and so the gate duty, in no planned run. A study run on the stage switch, given below, shows the direction of the case.
     - The crossings add sf and fs at both VDRV limits and ss at 85 C with VDRV 3.15 V, and every crossing runs amam as well as tran. The stage sizing runs the ss, 85 C, 3.15 V case before layout.
     - The study benches/studies/feedthrough_swing.sp (below); ``unbuilt:study:corner_crossings``, ``unbuilt:study:stage_sizing``
   * - DR14
     - major
     - The block had no bypass on either supply, no source impedance was stated, and every bench fed the supplies ideally. 1 nH of supply wiring adds 20 to 29 % to a 3.5 to 5 nH feed and shifts the tuning. On VDRV a 70 mA edge in 50 ps through 0.2 nH drops 0.28 V, where 3.15 V leaves 0.15 V to the gate rating. A study run on the stage switch, given below, shows the VDRAIN pin swinging at 2.4 GHz without a bypass.
     - cap_cmim bypass arrays from VDRAIN and VDRV to VSS are part of the block and of the sized network. The largest source impedance is 1 nH in series with 0.2 ohm on each supply, and every bench feeds both supplies through it. The VDRAIN bypass stays small enough for the envelope bandwidth.
     - The study benches/studies/supply_impedance.sp (below). Both benches feed VDRAIN and VDRV through 1 nH and 0.2 ohm, the schematic of classe_pa carries both damped bypasses (doc/classe_pa.md), and the record of sizing/classe_pa.toml carries the VDRAIN bypass and the supply's 1 nH and 0.2 ohm in its network. The VDRV bypass in the sizing network and the sizing at every corner wait for ``unbuilt:study:stage_sizing``, and the bypasses' layout for ``unbuilt:cell:bypass_vdrain`` and ``unbuilt:cell:bypass_vdrv``.
   * - DR15
     - major
     - The Verilog-A model hands over amplitude and phase against VDRAIN, but vamodel compared only amplitude. A phase table of the wrong sign, or one applied as a delay instead of an advance, leaves the amplitude unchanged, and a polar transmitter that corrects its 44 to 50 degrees of AM-PM from such a model doubles the error.
     - vamodel also prints the largest phase error at the 14 midpoints, against the RFIN fundamental, as the project's row ampm_err_deg (at most 3 degrees at typ). The sign is checked once against two separate transistor-level runs at 0.3 and 0.7 V.
     - ``unbuilt:bench:vamodel``, ``unbuilt:row:vamodel.ampm_err_deg``, ``unbuilt:study:ampm_sign``, ``unbuilt:view:verilog_a_model``
   * - DR16
     - critical
     - When the drive stops, the chain's average VDRV current is still flowing in the 1 nH of supply wiring and rings up the bypass. With 80 pF and 66 mA VDRV peaked at 3.38 V, and staying under 3.3 V undamped takes 450 to 700 pF. GATE is low during the stop, so vgs_peak_v passes while the driver's own gates are overstressed.
     - The VDRV bypass is damped by rppd of about sqrt(L/C) in series with part of it, uses thick-oxide gate capacitance under the MIM where density is needed, and the chain's average current is kept to what it can hold (50 mA at fast_cold). The project's rows vdrv_peak_v and vgs_driver_peak_v hold both at 3.3 V, and the stop length is swept from 1 to 20 periods once outside CI.
     - The schematic's VDRV bypass holds 455 pF, damped to a Q of 1.238 (doc/classe_pa.md), and the chosen driver draws 27.1 mA at fast_cold (doc/driver.md). The project's rows tran.vdrv_peak_v (2.87 to 3.19 V on the schematic) and tran.vgs_driver_peak_v (3.03 to 3.30003 V, missed at fast_cold as ``classe:spec:vgs_driver_peak/schematic``) run at every corner, and ``make stop-sweep`` sweeps the stop from 1 to 20 periods at fast_cold (doc/benches.md, section Stop length): the largest VDRV is 3.2029 V, with a one-period stop, and the driver's gate-source voltage reaches 3.338 V, which stands as ``miss:classe:stop_sweep_vgs_driver``. The layout waits for ``unbuilt:cell:bypass_vdrv``.
   * - DR17
     - major
     - The supply wiring and the VDRAIN bypass resonate at 563 to 796 MHz with a Q of about 9. A 2 ns ramp through the stated source peaked at 2.65 to 2.77 V against 2.46 V from an ideal source, and a 1 ns step from 0.1 to 0.8 V peaked 10 to 36 % above steady operation, with no slew limit stated.
     - VDRAIN slews at most 0.14 V/ns, rppd in series with part of the bypass damps the resonance to a Q of at most 1.5, and every bench moves VDRAIN at that slew, so the overshoot counts in vds_peak_v.
     - The schematic's VDRAIN bypass is damped to a Q of 1.355 at 677 MHz, which ``pemrf block`` refuses above 1.5 (doc/classe_pa.md). Both benches move VDRAIN at 0.14 V/ns, so the overshoot counts in tran.vds_peak_v and amam.vds_peak_v, and the amam levels agree with separate runs at 0.20, 0.50 and 0.80 V within 0.0012 dB in ``make stage-checks``. The layout waits for ``unbuilt:cell:bypass_vdrain``.
   * - DR18
     - major
     - A lagging phase step on RFIN lengthens one on-interval while the feed current rises, and the next turn-off peaks higher: 3 % for 20 degrees, 8 % for 45 and 44 to 50 % for 180 degrees at 0.8 V. No bench applied a phase step and the interface bounded none.
     - The interface allows 20 degrees per period above 0.35 V and 180 degrees only at or below 0.35 V. tran applies a 20-degree step at 0.8 V, and amam a 180-degree step at the start of its 0.35 V level, printing its own drain peak as a project row.
     - benches/tran.sp applies a 20-degree lagging step at 0.8 V after the restart, within tran.vds_peak_v, and benches/amam.sp a 180-degree step at the start of its 0.35 V level, with the project's row amam.vds_peak_v (2.19 to 2.81 V on the schematic, ``classe:spec:amam_vds_peak`` until the layout). The phase-step limits in the datasheet wait for ``unbuilt:view:datasheet``.
   * - DR19
     - major
     - TopMetal1 in parallel gains conductor Q but lies about 6.5 um above the substrate against 11.3 um for TopMetal2, so the spiral's capacitance to substrate grows about 1.7 times. At slow_hot, drain efficiency fell from 50.6 % (TopMetal2) and 53.5 % (both layers) without substrate loss to 35.7 and 23.3 % with every ungrounded spiral end loaded through 300 ohm.
     - The spiral's Q table includes the substrate loss at each corner, with and without TopMetal1 and a patterned ground shield, and the stage's metal stack, shield and switch size are chosen from its slow_hot efficiency with every loss included, before layout.
     - The Q table of doc/spiral.md, written by ``make spiral-report``, gives inductance, series resistance and Q with the substrate or shield loss at every corner, with and without TopMetal1 and the shield. The choice of stack, shield and switch size from the slow_hot efficiency waits for ``unbuilt:study:stage_sizing``.

   * - DR20
     - critical
     - The project's coupled-filament calculation gives every filament of a straight piece the full centre-line length and a square end, so at each 45-degree joint the inner-edge filaments run past the corner and the outer ones stop short. At W 20 um, S 5 um, 4 turns and 160 um on TopMetal2 its 2.4 GHz resistance lies about a quarter below two calculations made outside the project, which agree within 2 %. The crowding fit and the Q table inherit the error.
     - Filaments end on the mitre line of each joint. A second calculation of concentric rings with Maxwell's mutual inductance agrees with the filament solver within 5 % at 2, 4 and 5 turns and every corner. The crowding constants are refitted and the Q table made again before the stage is sized.
     - crates/cells/src/spiral/filament.rs ends every filament on the mitre line of its joint, at the winding's corners, the outer lead's joint and the landing of the underpass. crates/cells/src/spiral/rings.rs is the second calculation, and the tests ``four_turns_of_20_um_at_160_um_agree``, ``five_turns_of_10_um_at_100_um_agree`` and ``two_turns_of_20_um_at_200_um_agree`` in crates/cells/tests/filament_rings.rs hold the two within 5 % at every corner for both stacks. The crowding constants were fitted again (the ignored test ``fitted_set_gives_the_stated_constants``), ``topmetal2_model_meets_the_filament_calculation`` and ``topmetal2_topmetal1_model_meets_the_filament_calculation`` hold the model within 10 % of the mitred calculation, and doc/spiral.md gives the Q table made again, with the figures before and after. The stage's sizing on the new table waits for ``unbuilt:study:stage_sizing``
   * - DR21
     - critical
     - signoff's lvs takes every cell with an inductor2 through the kit's KLayout deck, which counts turns as separate TopMetal2 pieces, takes d from the extent opposite the ports and joins no metal inside the IND marker to a net. The project's continuous winding came out as 2 turns and 250 um for 3 turns of 200 um, the two-metal windings as no device and every port as unlabelled, so no block holding such a spiral can pass lvs.
     - The spiral is drawn as the deck measures it, with TopMetal2 cut at each step between turns and bridged on TopMetal1, both leads on one side, the IND pin and text shapes, the TEXT label inductor2 and the net labels outside the marker. The schematic names inductor2 with w, s, d and nr_r.
     - crates/cells/src/spiral/layout.rs draws the spiral so, and its tests ``one_topmetal2_piece_for_each_turn``, ``bridges_and_clearances_lie_on_straight_flats``, ``no_topvia2_in_a_cut_or_a_clearance`` and ``recognition_shapes_of_the_kit_deck`` hold the drawing at the corners of the parameter range. In ``signoff run signoff/primitives.toml`` the four sweep spirals (2, 3, 4 and 6 turns, both stacks, with and without the shield) match in lvs through the kit's deck and pass pex with the project's extracted netlists, and the kit's deck in net-only mode measured w, s, d and nr_r equal to the schematic's on each of them. A probe of 20 more spirals at the corners of the range passed signoff's drc, lvs and lef (doc/spiral.md, section Drawing). classe_pa's lvs waits for its layout, ``unbuilt:cell:classe_pa``.
   * - DR22
     - major
     - Once a cell holds an inductor2, signoff's pex takes only the project's own netlist, so Magic's resistance of the switch's drain and source wiring is no longer extracted by signoff. A netlist of the devices and half of Magic's capacitance alone would pass pex.
     - The project's extraction flow runs Magic's R and C extraction on a copy of the block without the windings, adds the inductor2 devices and the spirals' capacitances in series with their substrate resistance, and is compared once with the schematic.
     - The spiral's part of the flow is built (doc/extraction.md): lvs/extract writes each spiral cell's netlist with the measured parameters, csub=0 and Magic's capacitance in series with the model's end resistance, and is covered by the tests of crates/cells/tests/spiral_extract.rs and crates/pemrf/tests/extract.rs. ``extracted_stage_spiral_agrees_with_the_model_at_2_4_ghz`` compares the extracted stage spiral with the model's own substrate network at 2.4 GHz (within 0.18 % in its run of 2026-12-23). The block part, with Magic's wiring resistance of classe_pa and the comparison with the schematic, waits for ``unbuilt:check:extraction_flow``.
   * - DR23
     - critical
     - The kit's deck compares only w, s and d of an inductor2 and derives d from the measured turn count, so a 4-turn spiral that loses its outer turn in the layout alone passes while its inductance falls from 6.3 to 3.65 nH.
     - lvs/spiral.lvs compares the turn count exactly, with the stack, underpass and shield. The extraction flow writes each spiral with the parameters measured on the layout, and a planted fault removes a turn from the layout alone.
     - The fault ``spiral_turn_removed_layout`` of signoff/primitives.toml draws one turn fewer in every spiral's GDS than its schematic states, and ``make check-spirals`` must fail on it with the rule's turn-count mismatch. The test ``one_turn_fewer_in_the_layout_fails_on_the_turn_count`` in crates/cells/tests/spiral_lvs.rs covers the rule, and ``measured_turn_count_reaches_the_instance`` in crates/cells/tests/spiral_extract.rs and ``measured_turn_count_reaches_the_netlist`` in crates/pemrf/tests/extract.rs show that the extracted netlist carries the measured turn count.
   * - DR24
     - critical
     - The sizing exploration's margin exists only at its 800 um switch (50.2 % at slow_hot at 400 um and 46.3 % at 320 um), and a 400/1000 um final inverter drew 53 mA at fast_cold and swung the 800 um gate only from 0.19 to 2.72 V at slow_hot.
     - The switch width is bounded by a kit-level driver run at slow_hot and fast_cold within the VDRV current target and the full gate swing, and the crate then chooses the loaded Q and feed at that width and states the margin left.
     - The driver study of doc/driver.md ran kit-level chains on the 320 um switch at slow_hot and fast_cold: the chosen two-stage chain draws 27.1 mA at fast_cold and swings the gate from -0.003 to 2.667 V at slow_hot. The width study and the choice of loaded Q and feed at every corner wait for ``unbuilt:study:stage_sizing``
   * - DR25
     - major
     - The deck removes from the winding, in plan view, every area that also holds GatPoly, Activ, nSD, NBuLay, ThickGateOx, SalBlock, PolyRes, MIM, ExtBlock, RES, the diode and ESD marks or Substrate, so a shield of GatPoly or Activ or a MIM bypass inside the marker splits the winding and no spiral is found.
     - The shield is drawn on Metal1 or Metal2, nothing of those layers lies inside a marker, and classe_pa goes through signoff's lvs with its shields and keep-out contents in place.
     - The shield is drawn on Metal1. ``layout::refuse_core_cuts`` refuses a cell with any of those layers inside a marker, and the spiral's drawing calls it (test ``core_cut_layers_inside_the_marker_are_refused`` in crates/cells/src/spiral/layout.rs). The shielded sweep spirals spiral_n3_w20000_s5000_d200000_tm2_utm1_pgs and spiral_n6_w10000_s3000_d140000_tm21_utm1_pgs match in signoff's lvs. classe_pa's lvs waits for its layout, ``unbuilt:cell:classe_pa``.
   * - DR26
     - critical
     - The model's inductance is the current-sheet expression, fitted to thin conductors at low frequency, and was compared only with the modified Wheeler expression of the same family. At 2.4 GHz it lies 5.7 to 7.3 % above a filament solve made outside the project on TopMetal2 and 11 to 16 % above on two metals. The project's own filament calculation gives 4.685 and 4.447 nH against the model's 5.053 nH at 20 um, 5 um, 4 turns, 160 um on TopMetal2 and on two metals. Extraction writes the same model, and a stage tuned on it is detuned on silicon.
     - The inductance at dc and at 2.4 GHz is the current-sheet expression times factors fitted to the filament calculation, each stack on its own, and the ladder carries both. The model is held within 3 % of the filament calculation at both frequencies, the Q table and the best Q are made again, and the fringe joins the capacitance to substrate.
     - crates/cells/src/spiral/inductance.rs holds the dc factor and the fall at 2.4 GHz, fitted by the ignored test ``fitted_set_gives_the_stated_inductance_factors`` over the fitted set (largest errors 0.96 to 1.61 % in its run of 2026-12-23), and the model's ladder is solved from the dc resistance and both inductances (``ladder_gives_its_three_figures``, ``model_file_gives_the_ladders_figures``). ``inductance_meets_the_filament_calculation`` in crates/cells/tests/spiral_inductance.rs holds the crate and the model file within 3 % of the filament calculation at 100 MHz and 2.4 GHz at 20 um, 5 um, 4 turns, 160 um and at the stage candidate 16 um, 5 um, 3 turns, 240 um, both left out of the fit, for both stacks at every corner. The fringe (``edge_fringe``) is compared with Magic on straight lines by ``edge_fringe_agrees_with_magic_on_straight_lines``, whose two gap cases are listed misses (``miss:spiral:magic_fringe:topmetal2_gap_2um``, ``miss:spiral:magic_fringe:topmetal2_gap_5um``), and with Magic on the four sweep spirals by ``capacitance_agrees_with_magic``, whose four misses stand as ``miss:spiral:magic_capacitance:*`` because the kit's Magic set-up counts no fringe inside the fill blocks. doc/spiral.md gives the Q table made again, and in the run of ``make spiral-report`` of 2026-12-23 the best Q moved from 20.2, printed at commit d3c30d8, to 17.3. The extraction flow adds the model's fringe to Magic's capacitance. The stage's sizing on the new table waits for ``unbuilt:study:stage_sizing``.

Later work fills in the rows as the parts land, and each pending name is then replaced by the test or run that covers the finding.

Study runs
----------

The stage is not built yet, so the cases of DR12, DR13 and DR14 were simulated on the stage switch alone (switch_f32_w10000_l600_b3000, 32 fingers of 10 um at L = 0.6 um, with its netlist from ``pemrf build``) among ideal passives. The decks are in benches/studies. ``make studies`` runs each in its own folder with the kit's .spiceinit, one thread and the cornerMOShv library, and ``make check`` runs them too. The runner fails when ngspice reports an error, an aborted analysis or a failed measurement, or when a figure is missing or not a finite number, and ``make test-studies`` tries it on the cases in tests/cases/studies.

The passives are not sized. Each deck has a 5 nH feed and 0.37 pF of ideal capacitance at the drain beside the switch's own. The series branch, where a deck has one, is 10.45 nH and 0.663 pF into 50 ohm, a filter of loaded Q 2 with the choke design's excess reactance of 1.1525 R. The figures therefore show the direction and the size of each case in this network, not the stage's margins, and none of them judges a row of the specification. Unless a paragraph names another run, every figure in this section comes from the ``make studies`` run of 2026-12-23 (ngspice 45). The gate edges are linear ramps, and their times are given from 0 to 100 %.

benches/studies/rfin_high_restart.sp holds the switch on at typ with the gate at 3.0 V and VDRAIN at 0.8 V from an ideal source, as RFIN resting high does, and then turns it off with a 20 ps gate edge. The feed carries 2.6 ohm in series, the review's dc resistance of a 5 nH spiral. One copy of the circuit has the drain node alone, and a second copy adds the series branch and the load. The peaks are taken over the 2 ns after the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - feed current before turn-off (``i_feed_ma``)
     - 76.7 mA
   * - drain voltage with the switch on (``vds_on_v``)
     - 0.601 V
   * - drain peak, drain node alone (``drain_peak_v``)
     - 8.45 V
   * - drain peak with the series branch and the load (``drain_peak_loaded_v``)
     - 7.06 V
   * - hand estimate, 0.8 V plus the feed current times sqrt(5 nH / 0.47 pF) (``undamped_v``)
     - 8.71 V

The current is below the review's 95 mA. The review took 5.8 ohm for the switch at VGS = 3.3 V, while the gate here is at 3.0 V and the switch carries 0.6 V, which is 7.83 ohm at this current. The hand estimate is the lossless ring of that current into the review's 0.47 pF, and the simulated peak of the drain node alone lies 3 % below it. Both peaks are more than twice the 3.3 V rating, and the case holds.

benches/studies/feedthrough_swing.sp drives the gate from 0 to VDRV at 2.4 GHz with 60-degree edges and a 50 % duty at ss and 85 C, from an ideal VDRAIN source, and takes the fundamental at RFOUT over the last 10 of 30 periods. With VDRAIN at 0 the output is the feedthrough alone. The AM-AM figure follows the bench's definition, over the two points VDRAIN 0.2 and 0.8 V only.

.. list-table::
   :header-rows: 1

   * - Figure
     - VDRV 2.85 V
     - VDRV 3.15 V
   * - fundamental at RFOUT with VDRAIN 0 (``feed_2v85_mv``, ``feed_3v15_mv``)
     - 179.3 mV
     - 185.2 mV
   * - fundamental at RFOUT with VDRAIN 0.2 V
     - 222.1 mV
     - 231.3 mV
   * - fundamental at RFOUT with VDRAIN 0.8 V
     - 716.7 mV
     - 735.0 mV
   * - two-point AM-AM deviation (``dev_2v85_db``, ``dev_3v15_db``)
     - 0.932 dB
     - 0.999 dB

10.5 % more gate swing gave 3.3 % more feedthrough, less than in proportion to the swing, and 2.5 % more output at 0.8 V. The deviation still grew by 0.07 dB, against the 0.1 dB that the review expected. The case holds in direction. Its size in the stage is for the corner crossings to measure. A run of the same deck with 60 periods and a window over the last 10 changed no figure by more than 0.03 %.

benches/studies/supply_impedance.sp runs the switch at typ with VDRV 3.0 V and VDRAIN 0.8 V three times in one transient: from an ideal source, through 1 nH and 0.2 ohm, and through the same with 80 pF of ideal bypass at the VDRAIN pin. The gate edges are 60 degrees. The fundamentals and the drain peaks are taken over periods 121 to 150. It is the VDRAIN half of DR14, and the VDRV half needs the driver.

.. list-table::
   :header-rows: 1

   * - Figure
     - ideal source
     - 1 nH and 0.2 ohm
     - the same with 80 pF
   * - fundamental output power (``pout_*_dbm``)
     - 7.83 dBm
     - 7.68 dBm
     - 7.81 dBm
   * - fundamental at the VDRAIN pin (``pin_ripple_mv``, ``pin_ripple_bypass_mv``)
     - none
     - 194.7 mV
     - 13.9 mV
   * - drain peak (``drain_peak_*_v``)
     - 3.26 V
     - 3.03 V
     - 3.25 V

Without a bypass the fundamental at the pin is about a quarter of the 0.8 V supply, as the case expects. In this network the output moved by only 0.15 dB and the drain peak by 0.22 V. How far the source impedance detunes a sized stage is left to the stage sizing. The deck also prints ngspice's own ``fourier`` of RFOUT and of the pin over the last period, as a second computation of two of its amplitudes. It gives 0.7788 V at RFOUT from the ideal source, which is 7.829 dBm as in the deck's figure, and 0.1947 V at the pin, against 194.7 mV.

The case of DR11 was computed by the project's coupled-filament calculation with mitred filament ends, whose figures are in doc/spiral.md, section Crowding, as ``make spiral-report`` writes them. For the 4-turn, 20 um spiral at slow_hot it gives 1.626 times dc on TopMetal2 and 2.261 times with TopMetal1, against the review's 1.61 and 2.20, and the rings calculation gives 1.593 and 2.192. The first calculation, with square filament ends, had given 1.289 and 1.570 (DR20). The skin factor of about 1.35 that the review took for the 3 um metal is too high (the exact factor is 1.014 there), so the excess is the crowding's. The case of DR15 needs the Verilog-A model, which does not exist yet, so it was not simulated.
