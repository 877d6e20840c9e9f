Design review
=============

This table carries every finding, DR1 to DR10, of "Design review of the architecture" to the test or run in this repository that covers it. Where that test or run does not exist yet, the last column names its row on signoff/pending exactly as it is written there.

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
     - ``unbuilt:fault:shunt_capacitance_doubled``, ``unbuilt:fault:spiral_turn_removed``, ``unbuilt:study:stage_sizing``, ``unbuilt:row:tran.von_pct``
   * - DR2
     - critical
     - The gate drive couples through the switch's gate-drain capacitance into the load. At slow_hot the gain at 0.8 V falls by 1.5 dB while the floor at 0.2 V stays, so AM-AM from 0.2 to 0.8 V reached 1.04 to 1.13 dB against the 1 dB limit (0.71 dB at typ). A spiral Q of 40 only brought it to 0.91 dB.
     - The sizing crate's switch carries a gate-drain capacitance driven by the gate waveform. AM-AM at slow_hot is a sizing target of at most 0.8 dB before layout, and the feedthrough is reduced by a lower swing, a narrower or longer switch, a slower edge or neutralisation.
     - ``unbuilt:study:sizing``, ``unbuilt:study:stage_sizing``
   * - DR3
     - critical
     - A tran run of 80 periods at a step of 1/400 period took 242 to 328 s with the driver and RC in the netlist. Fifteen separate amam runs per corner made one deck take 27 to 82 minutes, beyond signoff's 30-minute bench default and the 60-minute CI limit.
     - The benches are short forms. Tran runs 30 periods with a 2 ns supply ramp, amam is one transient per corner with VDRAIN stepped through 15 levels of 12 periods, and vamodel steps through the 14 midpoints. Each bench sets ``minutes`` from a timing of the extracted netlist, and the driver uses few, wide fingers.
     - ``unbuilt:bench:tran``, ``unbuilt:bench:amam``, ``unbuilt:bench:vamodel``
   * - DR4
     - critical
     - sg13_hv inverters on a 0.75 pF gate gave 10 to 90 % edges of 45 to 60 degrees at best, never 20, and whole chains drew 120 to 400 mW. At slow_hot a taper-2 chain's duty drifted to 0.62 to 0.84, and at 0.84 the modelled stage fell to 1.3 dBm and 6.6 % with a 3.37 V peak. The crate's transition range ended at 60 degrees.
     - The transition is the article's active stage (switch current falling from 90 to 10 % at turn-off), measured on the schematic. The driver aims near 20 degrees, and the study reports the transition, gate edge and driver power it reaches. The gate duty must stay within 50 plus or minus 3 % at every corner as a project row. The crate accepts transitions up to 180 degrees and a simulated gate waveform.
     - ``unbuilt:study:driver``, ``unbuilt:row:tran.duty_pct``
   * - DR5
     - major
     - "SG13G2 Process Specification" rates VGS at 3.3 V maximum at 27 C only for L of at least 0.6 um (HV NMOS) and 0.5 um (HV PMOS). The plan drew L = 0.45 um and had a fast VDRV corner of 3.63 V, and signoff does not judge voltages across devices.
     - VDRV is 2.85 to 3.15 V in the locked corners. The primitives' checks refuse an NMOS gate shorter than 0.6 um and a PMOS gate shorter than 0.5 um. A locked binding row holds the switch's peak gate-source voltage at 3.3 V or below.
     - The NMOS length is covered by the Rust test ``length_at_the_rating`` in crates/cells/src/switch.rs, in which the Switch check refuses 0.595 um with the citation of "SG13G2 Process Specification", section HV-NMOS, and accepts 0.6 um. No primitive checks the PMOS length (``HVPMOS_L_RATED`` in crates/sg13g2) yet, because its users are ``unbuilt:cell:driver`` and ``unbuilt:cell:Mirror``. The peak gate-source voltage row (tran.vgs_peak_v) waits for ``unbuilt:bench:tran`` and ``classe:*``.
   * - DR6
     - major
     - A design with 160 fF of MIM, an excess reactance of 0.6 R and a loaded Q of 2 met every row at slow_hot with a 2.59 V peak, but peaked at 3.03 V at typ and 3.59 V at fast_cold, where the loss is lowest and the MIM is 10 % low. Sizing at slow_hot alone misses this.
     - The sizing judges every row at every corner, the peak voltage at fast_cold in particular, with room for extraction (peak at most 3.1 V before layout).
     - ``unbuilt:study:stage_sizing``, ``classe:*``
   * - DR7
     - major
     - A Pade-13 exponential in SI units gave R I0 / Vcc of 0.5577 at Q = 10^4 and 0.2335 at Q = 10^6 (condition number 4e15) against 0.5768. A true choke made the feed-current row of I - Phi zero, so the article's own case would be refused as singular.
     - The state is normalised and the matrices are balanced. The choke is a constant current set by the mean drain voltage, and Q is finite up to 10^6.
     - ``unbuilt:study:sizing``
   * - DR8
     - major
     - The series spiral's far end, at the C0 node, has about 85 fF or more to substrate and swings about 1.8 V, and the planned four-state network had no such node. Adding 100 fF there cut efficiency from 61.2 to 56.5 % at typ, and from 52.1 to 43.5 % at slow_hot with 300 ohm of substrate resistance. The switch and the spirals' drain ends already give 290 to 470 fF of the 454 to 489 fF that the network needs.
     - The crate takes any linear netlist, so both ends of each spiral are nodes with their own substrate capacitance and resistance. The shunt sum counts every part at the drain, and the spiral model states its substrate values with their derivation.
     - ``unbuilt:study:sizing``, ``unbuilt:study:stage_sizing``, ``unbuilt:cell:Spiral``
   * - DR9
     - major
     - At slow_hot the switch resistance is 37 % above typ and the spirals' 1.41 to 1.49 times. At typ the loss splits about equally between the switch, the dc-feed spiral and the series spiral (0.89, 0.86 and 0.76 mW), so a budget of the series spiral alone undercounts by about 2 times, and the rsat estimate runs 2 to 3 times low at this Q. A 10 nH feed left only 0.5 dB of power margin at slow_hot in an ideal model.
     - The budget counts all three losses at every corner. A dc feed of 3.5 to 5 nH is recommended for 1.2 to 1.8 dB more margin. Spiral Q and substrate loss are set from a slow_hot run with the real driver.
     - ``unbuilt:study:sizing``, ``unbuilt:study:stage_sizing``
   * - DR10
     - major
     - The Verilog-A model is a table measured at the amam bench's 15 points, and the planned check compared it at the same 15 points, so it would pass whatever the model did between them. Between 0.10 and 0.15 V the gain changes by 1.8 dB.
     - The vamodel bench compares at the 14 midpoints from 0.125 to 0.775 V with VDRAIN stepped during the run, and compares no table point.
     - ``unbuilt:bench:vamodel``, ``unbuilt:view:verilog_a_model``

Only the NMOS half of DR5 is covered by a test today. Later work fills in the rows as the parts land, and each pending name is then replaced by the test or run that covers the finding.
