# Light-to-frequency converter specification
set spec {
    kind analog
    kit ihp-sg13g2

    corners {
        tt {
            limits lfc
            process tt
            vdd 3.3
            temp 27
            params {vreset 2.0 vthresh 1.0}
        }
        ss_3v0_125c {
            limits lfc
            process ss
            vdd 3.0
            temp 125
            res wcs
            cap wcs
            params {vreset 2.0 vthresh 1.0}
        }
        ff_3v6_m40c {
            limits lfc
            process ff
            vdd 3.6
            temp -40
            res bcs
            cap bcs
            params {vreset 2.0 vthresh 1.0}
        }
        ss_3v0_m40c {
            limits lfc_full
            process ss
            vdd 3.0
            temp -40
            params {vreset 2.0 vthresh 1.0}
        }
        ff_3v0_125c {
            limits lfc_full
            process ff
            vdd 3.0
            temp 125
            params {vreset 2.0 vthresh 1.0}
        }
        ss_passives_bcs {
            limits lfc_full
            process ss
            vdd 3.3
            temp 27
            res bcs
            cap bcs
            params {vreset 2.0 vthresh 1.0}
        }
        ff_passives_wcs {
            limits lfc_full
            process ff
            vdd 3.3
            temp 27
            res wcs
            cap wcs
            params {vreset 2.0 vthresh 1.0}
        }
        sf_3v0_125c {
            limits lfc_full
            process sf
            vdd 3.0
            temp 125
            params {vreset 2.0 vthresh 1.0}
        }
        fs_3v6_m40c {
            limits lfc_full
            process fs
            vdd 3.6
            temp -40
            params {vreset 2.0 vthresh 1.0}
        }
    }

    rows {
        gain {
            limits lfc
            figure gain.gain_hz_per_na
            cell lfc_converter
            min 85
            max 115
            unit Hz/nA
            about {conversion gain f/I at 50 nA from the mean period over eight output periods (typical 100 Hz/nA, which is 1/(2 x 5 pF x 1.0 V))}
        }
        inl {
            limits lfc
            figure inl.inl_pct_fs
            cell lfc_converter
            max 1.5
            unit {% FS}
            about {INL of f against I at 5, 10, 20, 30, 40, 50, 60, 70, 80, 90 and 100 nA, after an endpoint fit through 5 and 100 nA, as a share of f at 100 nA}
        }
        offset {
            limits lfc
            figure offset.offset_mv
            cell lfc_comparator
            min -20
            max 20
            unit mV
            samples 40
            statistic 3sigma
            corners {tt ss_3v0_125c ff_3v6_m40c}
            about {comparator input offset at the threshold, mean +- 3 sigma of 40 fixed-seed mismatch samples}
        }
        leakage {
            limits lfc
            figure leakage.leakage_pa
            cell lfc_converter
            min -100
            max 100
            unit pA
            at {temp 125}
            about {integrating-node leakage with no photocurrent, at 125 C}
        }
        supply_current {
            limits lfc
            figure gain.idd_ua
            cell lfc_converter
            max 100
            unit uA
            about {mean supply current at 50 nA, 1 MHz clock}
        }
        area {
            limits lfc
            figure lfc_converter.area_um2
            max 30000
            unit um2
            about {bounding box of the converter, 0.03 mm2}
        }
        low_current {
            limits lfc_full
            figure lowcurrent.gain_hz_per_na
            cell lfc_converter
            min 85
            max 115
            unit Hz/nA
            stretch true
            corners {tt ss_3v0_125c ff_3v6_m40c}
            about {conversion gain at 1 nA, mean period over eight output periods}
        }
        jitter {
            limits lfc_full
            figure jitter.period_jitter_pct
            cell lfc_converter
            max 0.5
            unit %
            stretch true
            corners {tt ss_3v0_125c ff_3v6_m40c}
            about {rms output-period jitter at 50 nA from trnoise sources sized against .noise}
        }
        gain_supply {
            limits lfc_full
            figure gainsupply.gain_change_pct
            cell lfc_converter
            min -1
            max 1
            unit %
            stretch true
            about {gain at 3.6 V against gain at 3.0 V, 50 nA}
        }
    }
}
