# Case: an NMOS length with a unit, where the file holds bare um
set sizes {
    lfc_integrator {
        C1 {model cap_cmim w 25.8 l 25.8}
        C2 {model cap_cmim w 25.8 l 25.8}
        MN {model sg13_hv_nmos w 2.0 l 0.45u ng 1}
        MP {model sg13_hv_pmos w 4.0 l 0.4 ng 1}
    }
}
