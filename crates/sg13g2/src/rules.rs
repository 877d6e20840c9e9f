use pemrf_layout::Nm;

/// drawing grid of every layer ("SG13G2 Layout Rules", section Grid Rules)
pub const GRID: Nm = 5;

// nwell
// the variants ending in 1 apply to Activ under ThickGateOx
/// NW.a: minimum NWell width
pub const NW_A: Nm = 620;
/// NW.b: minimum NWell space or notch on one net (closer regions merge)
pub const NW_B: Nm = 620;
/// NW.b1: minimum PWell width between NWell regions on different nets
pub const NW_B1: Nm = 1800;
/// NW.c: minimum NWell enclosure of P+Activ outside ThickGateOx
pub const NW_C: Nm = 310;
/// NW.c1: minimum NWell enclosure of P+Activ inside ThickGateOx
pub const NW_C1: Nm = 620;
/// NW.d: minimum NWell space to external N+Activ outside ThickGateOx
pub const NW_D: Nm = 310;
/// NW.d1: minimum NWell space to external N+Activ inside ThickGateOx
pub const NW_D1: Nm = 620;
/// NW.e: minimum NWell enclosure of an N+Activ NWell tie outside ThickGateOx
pub const NW_E: Nm = 240;
/// NW.e1: minimum NWell enclosure of an N+Activ NWell tie inside ThickGateOx
pub const NW_E1: Nm = 620;
/// NW.f: minimum NWell space to a P+Activ substrate tie outside ThickGateOx
pub const NW_F: Nm = 240;
/// NW.f1: minimum NWell space to a P+Activ substrate tie inside ThickGateOx
pub const NW_F1: Nm = 620;

// activ
/// Act.a: minimum Activ width
pub const ACT_A: Nm = 150;
/// Act.b: minimum Activ space or notch
pub const ACT_B: Nm = 210;
/// Act.c: minimum Activ extension beyond the gate edge on the source and drain side
pub const ACT_C: Nm = 230;
/// Act.d: minimum Activ area in nm² (0.122 µm²)
pub const ACT_D: i128 = 122_000;
/// Act.e: minimum area enclosed by Activ in nm² (0.15 µm²)
pub const ACT_E: i128 = 150_000;

// thick gate oxide
/// TGO.a: minimum ThickGateOx extension over Activ
pub const TGO_A: Nm = 270;
/// TGO.b: minimum space from ThickGateOx to Activ outside the thick oxide region
pub const TGO_B: Nm = 270;
/// TGO.c: minimum ThickGateOx extension over GatPoly over Activ
///
/// The deck measures this on the gate (Activ AND GatPoly), so the Activ edges that gates
/// cross need this value where the rest of the Activ needs `TGO_A`. The kit's nmosHV cell
/// goes further and encloses the GatPoly endcaps by this value.
pub const TGO_C: Nm = 340;
/// TGO.d: minimum space from ThickGateOx to GatPoly over Activ outside the thick oxide region
pub const TGO_D: Nm = 340;
/// TGO.e: minimum ThickGateOx space (closer regions merge)
pub const TGO_E: Nm = 860;
/// TGO.f: minimum ThickGateOx width
pub const TGO_F: Nm = 860;

// gate poly
/// Gat.a: minimum GatPoly width
pub const GAT_A: Nm = 130;
/// Gat.a3: minimum GatPoly width for the channel length of a 3.3 V NFET
pub const GAT_A3: Nm = 450;
/// Gat.a4: minimum GatPoly width for the channel length of a 3.3 V PFET
pub const GAT_A4: Nm = 400;
/// Gat.b: minimum GatPoly space or notch
pub const GAT_B: Nm = 180;
/// Gat.b1: minimum space between unrelated 3.3 V GatPoly over Activ
pub const GAT_B1: Nm = 250;
/// Gat.c: minimum GatPoly extension over Activ (endcap)
pub const GAT_C: Nm = 180;
/// Gat.d: minimum GatPoly space to Activ
pub const GAT_D: Nm = 70;
/// Gat.e: minimum GatPoly area in nm² (0.09 µm²)
pub const GAT_E: i128 = 90_000;

// device ratings
// DRC passes a thick oxide NFET from GAT_A3 and the kit's nmosHV cell defaults to it,
// but the 3.3 V gate rating starts only at HVNMOS_L_RATED.
/// HV-NMOS gate length from which VGS up to 3.3 V at 27 °C is rated
/// ("SG13G2 Process Specification", section 2.4 HV-NMOS)
pub const HVNMOS_L_RATED: Nm = 600;
/// HV-PMOS gate length from which VGS up to 3.3 V at 27 °C is rated
/// ("SG13G2 Process Specification", section 2.5 HV-PMOS)
pub const HVPMOS_L_RATED: Nm = 500;

// sg13_hv_nmos device range, from the nmosHV device parameters of the kit's layout cells
/// largest width of one sg13_hv_nmos finger
pub const HVNMOS_FINGER_W_MAX: Nm = 10_000;
/// largest sg13_hv_nmos gate length
pub const HVNMOS_L_MAX: Nm = 10_000;
/// largest sg13_hv_nmos gate count
pub const HVNMOS_NG_MAX: u32 = 100;

// sg13_hv_pmos device range, from the pmosHV device parameters of the kit's layout cells
/// largest width of one sg13_hv_pmos finger
pub const HVPMOS_FINGER_W_MAX: Nm = 10_000;
/// largest sg13_hv_pmos gate length
pub const HVPMOS_L_MAX: Nm = 10_000;
/// largest sg13_hv_pmos gate count
pub const HVPMOS_NG_MAX: u32 = 100;

// p+ implant
/// pSD.a: minimum pSD width
pub const PSD_A: Nm = 310;
/// pSD.b: minimum pSD space or notch (closer regions merge)
pub const PSD_B: Nm = 310;
/// pSD.c: minimum pSD enclosure of P+Activ in NWell
pub const PSD_C: Nm = 180;
/// pSD.c1: minimum pSD enclosure of P+Activ in PWell
pub const PSD_C1: Nm = 30;
/// pSD.d: minimum pSD space to unrelated N+Activ in PWell
pub const PSD_D: Nm = 180;
/// pSD.d1: minimum pSD space to N+Activ in NWell
pub const PSD_D1: Nm = 30;
/// pSD.e: minimum pSD overlap of Activ at one place when forming an abutted substrate tie
pub const PSD_E: Nm = 300;
/// pSD.f: minimum Activ extension over pSD at one place when forming an abutted NWell tie
pub const PSD_F: Nm = 300;
/// pSD.g: minimum N+Activ or P+Activ area of an abutted tie in nm² (0.09 µm²)
pub const PSD_G: i128 = 90_000;
/// pSD.i: minimum pSD enclosure of a PFET gate outside ThickGateOx
pub const PSD_I: Nm = 300;
/// pSD.i1: minimum pSD enclosure of a PFET gate inside ThickGateOx
pub const PSD_I1: Nm = 400;
/// pSD.j: minimum pSD space to an NFET gate outside ThickGateOx
pub const PSD_J: Nm = 300;
/// pSD.j1: minimum pSD space to an NFET gate inside ThickGateOx
pub const PSD_J1: Nm = 400;
/// pSD.k: minimum pSD area in nm² (0.25 µm²)
pub const PSD_K: i128 = 250_000;
/// pSD.l: minimum area enclosed by pSD in nm² (0.25 µm²)
pub const PSD_L: i128 = 250_000;

// extension block
/// EXTB.a: minimum EXTBlock width
pub const EXTB_A: Nm = 310;
/// EXTB.b: minimum EXTBlock space or notch
pub const EXTB_B: Nm = 310;
/// EXTB.c: minimum EXTBlock space to pSD
pub const EXTB_C: Nm = 310;

// salicide block
/// Sal.a: minimum SalBlock width
pub const SAL_A: Nm = 420;
/// Sal.b: minimum SalBlock space or notch
pub const SAL_B: Nm = 420;
/// Sal.c: minimum SalBlock extension over Activ or GatPoly
pub const SAL_C: Nm = 200;
/// Sal.d: minimum SalBlock space to unrelated Activ or GatPoly
pub const SAL_D: Nm = 200;
/// Sal.e: minimum SalBlock space to Cont
pub const SAL_E: Nm = 200;

// contact
// any Cont that is not a 160 nm square is a ContBar and falls under other rules
/// Cnt.a: Cont width, both minimum and maximum
pub const CNT_A: Nm = 160;
/// Cnt.b: minimum Cont space
pub const CNT_B: Nm = 180;
/// Cnt.b1: minimum Cont space in an array of more than 4 rows and more than 4 columns
///
/// One direction needs this value, the other may stay at `CNT_B`.
pub const CNT_B1: Nm = 200;
/// Cnt.c: minimum Activ enclosure of Cont
pub const CNT_C: Nm = 70;
/// Cnt.d: minimum GatPoly enclosure of Cont
pub const CNT_D: Nm = 70;
/// Cnt.e: minimum space from Cont on GatPoly to Activ
///
/// Cont on GatPoly over Activ is never allowed (Cnt.j), so gate contacts sit off the Activ.
pub const CNT_E: Nm = 140;
/// Cnt.f: minimum space from Cont on Activ to GatPoly
pub const CNT_F: Nm = 110;
/// Cnt.g1: minimum pSD space to Cont on nSD Activ
pub const CNT_G1: Nm = 90;
/// Cnt.g2: minimum pSD overlap of Cont on pSD Activ
pub const CNT_G2: Nm = 90;

// metal1
/// M1.a: minimum Metal1 width
pub const M1_A: Nm = 160;
/// M1.b: minimum Metal1 space or notch
pub const M1_B: Nm = 180;
/// M1.c: minimum Metal1 enclosure of Cont, and every Cont must be covered (Cnt.h)
pub const M1_C: Nm = 0;
/// M1.c1: minimum Metal1 endcap enclosure of Cont
///
/// Two opposite sides need this value and the other two need `M1_C`. Only one side or one
/// opposite pair may fall below it, so a Cont at a Metal1 corner needs it on one of the two
/// corner sides.
pub const M1_C1: Nm = 50;
/// M1.d: minimum Metal1 area in nm² (0.09 µm²)
pub const M1_D: i128 = 90_000;
/// M1.e: minimum Metal1 space when one line is wider than `M1_E_WIDTH` over a parallel run
/// longer than `M1_E_RUN`
pub const M1_E: Nm = 220;
/// M1.e: line width above which `M1_E` applies
pub const M1_E_WIDTH: Nm = 300;
/// M1.e: parallel run above which `M1_E` applies
pub const M1_E_RUN: Nm = 1000;
/// M1.f: minimum Metal1 space when one line is wider than `M1_F_WIDTH` over a parallel run
/// longer than `M1_F_RUN`
pub const M1_F: Nm = 600;
/// M1.f: line width above which `M1_F` applies
pub const M1_F_WIDTH: Nm = 10_000;
/// M1.f: parallel run above which `M1_F` applies
pub const M1_F_RUN: Nm = 10_000;

// metal2 to metal5
/// Mn.a: minimum Metal(n) width
pub const MN_A: Nm = 200;
/// Mn.b: minimum Metal(n) space or notch
pub const MN_B: Nm = 210;
/// Mn.c: minimum Metal(n) enclosure of Via(n-1), the landing on top of Via1 to Via4
pub const MN_C: Nm = 5;
/// Mn.c1: minimum Metal(n) endcap enclosure of Via(n-1)
///
/// Two opposite sides need this value and the other two need `MN_C`. Only one side or one
/// opposite pair may fall below it.
pub const MN_C1: Nm = 50;
/// Mn.d: minimum Metal(n) area in nm² (0.144 µm²)
pub const MN_D: i128 = 144_000;
/// Mn.e: minimum Metal(n) space when one line is wider than `MN_E_WIDTH` over a parallel run
/// longer than `MN_E_RUN`
pub const MN_E: Nm = 240;
/// Mn.e: line width above which `MN_E` applies
pub const MN_E_WIDTH: Nm = 390;
/// Mn.e: parallel run above which `MN_E` applies
pub const MN_E_RUN: Nm = 1000;
/// Mn.f: minimum Metal(n) space when one line is wider than `MN_F_WIDTH` over a parallel run
/// longer than `MN_F_RUN`
pub const MN_F: Nm = 600;
/// Mn.f: line width above which `MN_F` applies
pub const MN_F_WIDTH: Nm = 10_000;
/// Mn.f: parallel run above which `MN_F` applies
pub const MN_F_RUN: Nm = 10_000;

// via1
/// V1.a: Via1 width, both minimum and maximum
pub const V1_A: Nm = 190;
/// V1.b: minimum Via1 space
pub const V1_B: Nm = 220;
/// V1.b1: minimum Via1 space in an array of more than 3 rows and more than 3 columns
///
/// One direction needs this value, the other may stay at `V1_B`.
pub const V1_B1: Nm = 290;
/// V1.c: minimum Metal1 enclosure of Via1
pub const V1_C: Nm = 10;
/// V1.c1: minimum Metal1 endcap enclosure of Via1
///
/// Two opposite sides need this value and the other two need `V1_C`. Only one side or one
/// opposite pair may fall below it.
pub const V1_C1: Nm = 50;

// via2 to via4
/// Vn.a: Via(n) width, both minimum and maximum
pub const VN_A: Nm = 190;
/// Vn.b: minimum Via(n) space
pub const VN_B: Nm = 220;
/// Vn.b1: minimum Via(n) space in an array of more than 3 rows and more than 3 columns
///
/// One direction needs this value, the other may stay at `VN_B`.
pub const VN_B1: Nm = 290;
/// Vn.c: minimum Metal(n) enclosure of Via(n), the metal below the via
pub const VN_C: Nm = 5;
/// Vn.c1: minimum Metal(n) endcap enclosure of Via(n)
///
/// Two opposite sides need this value and the other two need `VN_C`. Only one side or one
/// opposite pair may fall below it.
pub const VN_C1: Nm = 50;

// top via1
/// TV1.a: TopVia1 width, both minimum and maximum
pub const TV1_A: Nm = 420;
/// TV1.b: minimum TopVia1 space
pub const TV1_B: Nm = 420;
/// TV1.c: minimum Metal5 enclosure of TopVia1
pub const TV1_C: Nm = 100;
/// TV1.d: minimum TopMetal1 enclosure of TopVia1
pub const TV1_D: Nm = 420;

// top metal1
/// TM1.a: minimum TopMetal1 width
pub const TM1_A: Nm = 1640;
/// TM1.b: minimum TopMetal1 space or notch
pub const TM1_B: Nm = 1640;

// top via2
/// TV2.a: TopVia2 width, both minimum and maximum
pub const TV2_A: Nm = 900;
/// TV2.b: minimum TopVia2 space
pub const TV2_B: Nm = 1060;
/// TV2.c: minimum TopMetal1 enclosure of TopVia2
pub const TV2_C: Nm = 500;
/// TV2.d: minimum TopMetal2 enclosure of TopVia2
pub const TV2_D: Nm = 500;

// top metal2
/// TM2.a: minimum TopMetal2 width
pub const TM2_A: Nm = 2000;
/// TM2.b: minimum TopMetal2 space or notch
pub const TM2_B: Nm = 2000;
/// TM2.bR: recommended minimum TopMetal2 space when one line is wider than `TM2_BR_WIDTH`
/// over a parallel run longer than `TM2_BR_RUN`, not checked inside IND
pub const TM2_BR: Nm = 5000;
/// TM2.bR: line width above which `TM2_BR` applies
pub const TM2_BR_WIDTH: Nm = 5000;
/// TM2.bR: parallel run above which `TM2_BR` applies
pub const TM2_BR_RUN: Nm = 50_000;

// mim capacitor
// the decks check MIM.d and the TopVia1 rules on TopVia1 alone and never measure Vmim,
// so Vmim is drawn to the TopVia1 numbers
/// MIM.a: minimum MIM width
///
/// A square at this width is 1.2996 µm² and fails `MIM_F`, so the smallest square MIM on
/// grid is 1145 nm.
pub const MIM_A: Nm = 1140;
/// MIM.b: minimum MIM space
pub const MIM_B: Nm = 600;
/// MIM.c: minimum Metal5 enclosure of MIM, and MIM outside Metal5 is an error
pub const MIM_C: Nm = 600;
/// MIM.d: minimum MIM enclosure of TopVia1
///
/// Every MIM must also cover at least one TopVia1 or Vmim (MIM.h).
pub const MIM_D: Nm = 360;
/// MIM.e: minimum TopMetal1 space to MIM
pub const MIM_E: Nm = 600;
/// MIM.f: minimum MIM area per device in nm² (1.3 µm²)
pub const MIM_F: i128 = 1_300_000;
/// MIM.g: maximum MIM area per device in nm² (5625 µm², a 75 µm square)
pub const MIM_G: i128 = 5_625_000_000;
/// MIM.gR: recommended maximum total MIM area per chip in nm² (174800 µm²)
pub const MIM_GR: i128 = 174_800_000_000;

// metal slits
/// Slt.c: maximum Metal width without a slit
///
/// Metal over MIM takes no slit (the deck flags one as Slt.e1) and is left out of this check
/// on Metal5 and TopMetal1, so only plate metal beyond the MIM edge counts.
pub const SLT_C: Nm = 30_000;
/// Slt.g: minimum Metal5:slit and TopMetal1:slit space to MIM
pub const SLT_G: Nm = 600;

// unsalicided p+ poly resistor, recognised as SalBlock over GatPoly in pSD
/// Rppd.a: minimum GatPoly width
pub const RPPD_A: Nm = 500;
/// Rppd.b: minimum pSD enclosure of GatPoly
pub const RPPD_B: Nm = 180;
/// Rppd.c: SalBlock space to Cont, both minimum and maximum
pub const RPPD_C: Nm = 200;
/// Rppd.d: minimum EXTBlock enclosure of GatPoly
pub const RPPD_D: Nm = 180;
/// Rppd.e: minimum SalBlock length, which is the length l of the kit's rppd
pub const RPPD_E: Nm = 500;

// rppd device range, from the rppd device parameters of the kit's layout cells (rppd_maxW and
// rppd_maxL); the ngspice model states no range of its own
/// largest rppd width
pub const RPPD_W_MAX: Nm = 1_000_000;
/// largest rppd length
pub const RPPD_L_MAX: Nm = 1_000_000;

// latch-up
/// LU.a: maximum distance from any part of P+Activ in NWell to an nSD NWell tie
pub const LU_A: Nm = 20_000;
/// LU.b: maximum distance from any part of N+Activ in PWell to a pSD PWell tie
pub const LU_B: Nm = 20_000;
/// LU.c: maximum extension of an abutted NWell tie beyond Cont
pub const LU_C: Nm = 6000;
/// LU.c1: maximum extension of an abutted substrate tie beyond Cont
pub const LU_C1: Nm = 6000;
/// LU.d: maximum extension of NWell tie Activ beyond Cont
pub const LU_D: Nm = 6000;
/// LU.d1: maximum extension of substrate tie Activ beyond Cont
pub const LU_D1: Nm = 6000;

#[cfg(test)]
mod tests {
    use super::*;

    const LENGTHS: &[(&str, Nm)] = &[
        ("NW.a", NW_A),
        ("NW.b", NW_B),
        ("NW.b1", NW_B1),
        ("NW.c", NW_C),
        ("NW.c1", NW_C1),
        ("NW.d", NW_D),
        ("NW.d1", NW_D1),
        ("NW.e", NW_E),
        ("NW.e1", NW_E1),
        ("NW.f", NW_F),
        ("NW.f1", NW_F1),
        ("Act.a", ACT_A),
        ("Act.b", ACT_B),
        ("Act.c", ACT_C),
        ("TGO.a", TGO_A),
        ("TGO.b", TGO_B),
        ("TGO.c", TGO_C),
        ("TGO.d", TGO_D),
        ("TGO.e", TGO_E),
        ("TGO.f", TGO_F),
        ("Gat.a", GAT_A),
        ("Gat.a3", GAT_A3),
        ("Gat.a4", GAT_A4),
        ("Gat.b", GAT_B),
        ("Gat.b1", GAT_B1),
        ("Gat.c", GAT_C),
        ("Gat.d", GAT_D),
        ("HV-NMOS rating", HVNMOS_L_RATED),
        ("HV-PMOS rating", HVPMOS_L_RATED),
        ("HV-NMOS finger width range", HVNMOS_FINGER_W_MAX),
        ("HV-NMOS length range", HVNMOS_L_MAX),
        ("HV-PMOS finger width range", HVPMOS_FINGER_W_MAX),
        ("HV-PMOS length range", HVPMOS_L_MAX),
        ("pSD.a", PSD_A),
        ("pSD.b", PSD_B),
        ("pSD.c", PSD_C),
        ("pSD.c1", PSD_C1),
        ("pSD.d", PSD_D),
        ("pSD.d1", PSD_D1),
        ("pSD.e", PSD_E),
        ("pSD.f", PSD_F),
        ("pSD.i", PSD_I),
        ("pSD.i1", PSD_I1),
        ("pSD.j", PSD_J),
        ("pSD.j1", PSD_J1),
        ("EXTB.a", EXTB_A),
        ("EXTB.b", EXTB_B),
        ("EXTB.c", EXTB_C),
        ("Sal.a", SAL_A),
        ("Sal.b", SAL_B),
        ("Sal.c", SAL_C),
        ("Sal.d", SAL_D),
        ("Sal.e", SAL_E),
        ("Cnt.a", CNT_A),
        ("Cnt.b", CNT_B),
        ("Cnt.b1", CNT_B1),
        ("Cnt.c", CNT_C),
        ("Cnt.d", CNT_D),
        ("Cnt.e", CNT_E),
        ("Cnt.f", CNT_F),
        ("Cnt.g1", CNT_G1),
        ("Cnt.g2", CNT_G2),
        ("M1.a", M1_A),
        ("M1.b", M1_B),
        ("M1.c", M1_C),
        ("M1.c1", M1_C1),
        ("M1.e", M1_E),
        ("M1.e width", M1_E_WIDTH),
        ("M1.e run", M1_E_RUN),
        ("M1.f", M1_F),
        ("M1.f width", M1_F_WIDTH),
        ("M1.f run", M1_F_RUN),
        ("Mn.a", MN_A),
        ("Mn.b", MN_B),
        ("Mn.c", MN_C),
        ("Mn.c1", MN_C1),
        ("Mn.e", MN_E),
        ("Mn.e width", MN_E_WIDTH),
        ("Mn.e run", MN_E_RUN),
        ("Mn.f", MN_F),
        ("Mn.f width", MN_F_WIDTH),
        ("Mn.f run", MN_F_RUN),
        ("V1.a", V1_A),
        ("V1.b", V1_B),
        ("V1.b1", V1_B1),
        ("V1.c", V1_C),
        ("V1.c1", V1_C1),
        ("Vn.a", VN_A),
        ("Vn.b", VN_B),
        ("Vn.b1", VN_B1),
        ("Vn.c", VN_C),
        ("Vn.c1", VN_C1),
        ("TV1.a", TV1_A),
        ("TV1.b", TV1_B),
        ("TV1.c", TV1_C),
        ("TV1.d", TV1_D),
        ("TM1.a", TM1_A),
        ("TM1.b", TM1_B),
        ("TV2.a", TV2_A),
        ("TV2.b", TV2_B),
        ("TV2.c", TV2_C),
        ("TV2.d", TV2_D),
        ("TM2.a", TM2_A),
        ("TM2.b", TM2_B),
        ("TM2.bR", TM2_BR),
        ("TM2.bR width", TM2_BR_WIDTH),
        ("TM2.bR run", TM2_BR_RUN),
        ("MIM.a", MIM_A),
        ("MIM.b", MIM_B),
        ("MIM.c", MIM_C),
        ("MIM.d", MIM_D),
        ("MIM.e", MIM_E),
        ("Slt.c", SLT_C),
        ("Slt.g", SLT_G),
        ("Rppd.a", RPPD_A),
        ("Rppd.b", RPPD_B),
        ("Rppd.c", RPPD_C),
        ("Rppd.d", RPPD_D),
        ("Rppd.e", RPPD_E),
        ("rppd width range", RPPD_W_MAX),
        ("rppd length range", RPPD_L_MAX),
        ("LU.a", LU_A),
        ("LU.b", LU_B),
        ("LU.c", LU_C),
        ("LU.c1", LU_C1),
        ("LU.d", LU_D),
        ("LU.d1", LU_D1),
    ];

    #[test]
    fn lengths_are_on_grid() {
        for &(rule, value) in LENGTHS {
            assert!(value >= 0, "{rule} is negative");
            assert_eq!(
                value % GRID,
                0,
                "{rule} = {value} nm is off the {GRID} nm grid"
            );
        }
    }
}
