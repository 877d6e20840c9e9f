use pemrf_layout::{Conductor, Layer};

// front end
pub const ACTIV: Layer = Layer::new("Activ", "drawing", 1, 0);
pub const ACTIV_PIN: Layer = Layer::new("Activ", "pin", 1, 2);
pub const ACTIV_NOFILL: Layer = Layer::new("Activ", "nofill", 1, 23);
pub const GATPOLY: Layer = Layer::new("GatPoly", "drawing", 5, 0);
pub const GATPOLY_PIN: Layer = Layer::new("GatPoly", "pin", 5, 2);
pub const GATPOLY_NOFILL: Layer = Layer::new("GatPoly", "nofill", 5, 23);
pub const CONT: Layer = Layer::new("Cont", "drawing", 6, 0);
// n+ is derived as NOT (pSD OR nSD:block), so nSD:drawing is drawn only inside rhigh resistors
pub const NSD: Layer = Layer::new("nSD", "drawing", 7, 0);
pub const NSD_BLOCK: Layer = Layer::new("nSD", "block", 7, 21);
pub const PSD: Layer = Layer::new("pSD", "drawing", 14, 0);
pub const NWELL: Layer = Layer::new("NWell", "drawing", 31, 0);
pub const NWELL_PIN: Layer = Layer::new("NWell", "pin", 31, 2);
// unsalicided GatPoly and the block of tip and halo implants, both drawn over rppd
pub const SALBLOCK: Layer = Layer::new("SalBlock", "drawing", 28, 0);
pub const EXTBLOCK: Layer = Layer::new("EXTBlock", "drawing", 111, 0);
pub const THICKGATEOX: Layer = Layer::new("ThickGateOx", "drawing", 44, 0);
pub const PWELL_BLOCK: Layer = Layer::new("PWell", "block", 46, 21);

// metal stack
pub const METAL1: Layer = Layer::new("Metal1", "drawing", 8, 0);
pub const METAL1_PIN: Layer = Layer::new("Metal1", "pin", 8, 2);
pub const METAL1_NOFILL: Layer = Layer::new("Metal1", "nofill", 8, 23);
pub const METAL1_TEXT: Layer = Layer::new("Metal1", "text", 8, 25);
pub const VIA1: Layer = Layer::new("Via1", "drawing", 19, 0);
pub const METAL2: Layer = Layer::new("Metal2", "drawing", 10, 0);
pub const METAL2_PIN: Layer = Layer::new("Metal2", "pin", 10, 2);
pub const METAL2_NOFILL: Layer = Layer::new("Metal2", "nofill", 10, 23);
pub const METAL2_TEXT: Layer = Layer::new("Metal2", "text", 10, 25);
pub const VIA2: Layer = Layer::new("Via2", "drawing", 29, 0);
pub const METAL3: Layer = Layer::new("Metal3", "drawing", 30, 0);
pub const METAL3_PIN: Layer = Layer::new("Metal3", "pin", 30, 2);
pub const METAL3_NOFILL: Layer = Layer::new("Metal3", "nofill", 30, 23);
pub const METAL3_TEXT: Layer = Layer::new("Metal3", "text", 30, 25);
pub const VIA3: Layer = Layer::new("Via3", "drawing", 49, 0);
pub const METAL4: Layer = Layer::new("Metal4", "drawing", 50, 0);
pub const METAL4_PIN: Layer = Layer::new("Metal4", "pin", 50, 2);
pub const METAL4_NOFILL: Layer = Layer::new("Metal4", "nofill", 50, 23);
pub const METAL4_TEXT: Layer = Layer::new("Metal4", "text", 50, 25);
pub const VIA4: Layer = Layer::new("Via4", "drawing", 66, 0);
pub const METAL5: Layer = Layer::new("Metal5", "drawing", 67, 0);
pub const METAL5_PIN: Layer = Layer::new("Metal5", "pin", 67, 2);
pub const METAL5_NOFILL: Layer = Layer::new("Metal5", "nofill", 67, 23);
pub const METAL5_TEXT: Layer = Layer::new("Metal5", "text", 67, 25);
pub const TOPVIA1: Layer = Layer::new("TopVia1", "drawing", 125, 0);
pub const TOPMETAL1: Layer = Layer::new("TopMetal1", "drawing", 126, 0);
pub const TOPMETAL1_PIN: Layer = Layer::new("TopMetal1", "pin", 126, 2);
pub const TOPMETAL1_NOFILL: Layer = Layer::new("TopMetal1", "nofill", 126, 23);
pub const TOPMETAL1_TEXT: Layer = Layer::new("TopMetal1", "text", 126, 25);
pub const TOPVIA2: Layer = Layer::new("TopVia2", "drawing", 133, 0);
pub const TOPMETAL2: Layer = Layer::new("TopMetal2", "drawing", 134, 0);
pub const TOPMETAL2_PIN: Layer = Layer::new("TopMetal2", "pin", 134, 2);
pub const TOPMETAL2_NOFILL: Layer = Layer::new("TopMetal2", "nofill", 134, 23);
pub const TOPMETAL2_TEXT: Layer = Layer::new("TopMetal2", "text", 134, 25);

// mim capacitor
pub const MIM: Layer = Layer::new("MIM", "drawing", 36, 0);
// takes the place of TopVia1 inside MIM, so that extraction does not short the plates
pub const VMIM: Layer = Layer::new("Vmim", "drawing", 129, 0);

// recognition and marker layers
pub const IND: Layer = Layer::new("IND", "drawing", 27, 0);
pub const IND_PIN: Layer = Layer::new("IND", "pin", 27, 2);
pub const IND_TEXT: Layer = Layer::new("IND", "text", 27, 25);
pub const SUBSTRATE: Layer = Layer::new("Substrate", "drawing", 40, 0);
pub const HEATTRANS: Layer = Layer::new("HeatTrans", "drawing", 51, 0);
pub const TEXT: Layer = Layer::new("TEXT", "drawing", 63, 0);
pub const NORCX: Layer = Layer::new("NoRCX", "drawing", 148, 0);
pub const NOMETFILLER: Layer = Layer::new("NoMetFiller", "drawing", 160, 0);
pub const PRBOUNDARY: Layer = Layer::new("prBoundary", "drawing", 189, 0);

// the kit's inductor cells block fill with these, not with NoMetFiller
pub const FILL_BLOCKS: [Layer; 9] = [
    ACTIV_NOFILL,
    GATPOLY_NOFILL,
    METAL1_NOFILL,
    METAL2_NOFILL,
    METAL3_NOFILL,
    METAL4_NOFILL,
    METAL5_NOFILL,
    TOPMETAL1_NOFILL,
    TOPMETAL2_NOFILL,
];

// routing conductors
pub const METAL1_C: Conductor = Conductor {
    name: "Metal1",
    drawing: METAL1,
    pin: METAL1_PIN,
    text: METAL1_TEXT,
};
pub const METAL2_C: Conductor = Conductor {
    name: "Metal2",
    drawing: METAL2,
    pin: METAL2_PIN,
    text: METAL2_TEXT,
};
pub const METAL3_C: Conductor = Conductor {
    name: "Metal3",
    drawing: METAL3,
    pin: METAL3_PIN,
    text: METAL3_TEXT,
};
pub const METAL4_C: Conductor = Conductor {
    name: "Metal4",
    drawing: METAL4,
    pin: METAL4_PIN,
    text: METAL4_TEXT,
};
pub const METAL5_C: Conductor = Conductor {
    name: "Metal5",
    drawing: METAL5,
    pin: METAL5_PIN,
    text: METAL5_TEXT,
};
pub const TOPMETAL1_C: Conductor = Conductor {
    name: "TopMetal1",
    drawing: TOPMETAL1,
    pin: TOPMETAL1_PIN,
    text: TOPMETAL1_TEXT,
};
pub const TOPMETAL2_C: Conductor = Conductor {
    name: "TopMetal2",
    drawing: TOPMETAL2,
    pin: TOPMETAL2_PIN,
    text: TOPMETAL2_TEXT,
};

pub const METALS: [Conductor; 7] = [
    METAL1_C,
    METAL2_C,
    METAL3_C,
    METAL4_C,
    METAL5_C,
    TOPMETAL1_C,
    TOPMETAL2_C,
];

/// `VIAS[i]` joins `METALS[i]` to `METALS[i + 1]`.
pub const VIAS: [Layer; 6] = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2];

/// One level of the metal stack, from Metal1 up.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
    TopMetal1,
    TopMetal2,
}

impl Metal {
    pub const ALL: [Metal; 7] = [
        Metal::Metal1,
        Metal::Metal2,
        Metal::Metal3,
        Metal::Metal4,
        Metal::Metal5,
        Metal::TopMetal1,
        Metal::TopMetal2,
    ];

    /// Position in `METALS`, counted from 0 for Metal1.
    pub fn index(self) -> usize {
        self as usize
    }

    pub fn conductor(self) -> Conductor {
        METALS[self.index()]
    }

    /// The via that joins this metal to the one above, if there is one.
    pub fn via_above(self) -> Option<Layer> {
        VIAS.get(self.index()).copied()
    }

    /// The kit's short name, as in rule names (M1, TM2).
    pub fn short_name(self) -> &'static str {
        ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"][self.index()]
    }
}
