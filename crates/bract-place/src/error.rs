//! The one error type of the placer. Every fault is typed; nothing panics on bad input.

#[derive(Debug, thiserror::Error)]
pub enum PlaceError {
    #[error("{cell}: supply port {name} is missing (ports must end VPWR VGND VPB VNB)")]
    MissingSupply { cell: String, name: &'static str },
    #[error("{cell}: device {device}: {what}")]
    BadDevice { cell: String, device: String, what: String },
    #[error("{cell}: device {device}: cannot fold w={w_nm} nm into equal fingers of at most {max_nm} nm, at least {min_nm} nm, on the {grid_nm} nm grid")]
    Fold { cell: String, device: String, w_nm: i64, max_nm: i64, min_nm: i64, grid_nm: i64 },
    #[error("{cell}: {what}")]
    Netlist { cell: String, what: String },
    #[error("{cell}: no diffusion order with a consistent gate order was found ({what})")]
    NoOrder { cell: String, what: String },
    /// The enumeration passed one of its count caps.
    #[error("{cell}: no diffusion order with a consistent gate order was found ({what})")]
    Capped { cell: String, what: String },
}
