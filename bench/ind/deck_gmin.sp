* --- gmin lowered for the leakage check (the ops below repeat the ones above)
option gmin={gmin}
