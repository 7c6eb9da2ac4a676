# Case: an NMOS width of zero
set sizes {
    lfc_integrator {
        C1 {model cap_cmim w 25.8 l 25.8}
        C2 {model cap_cmim w 25.8 l 25.8}
        MN {model sg13_hv_nmos w 0 l 0.45 ng 1}
        MP {model sg13_hv_pmos w 4.0 l 0.4 ng 1}
    }
}
