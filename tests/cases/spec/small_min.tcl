# Small specification with the gain minimum just below the limits file
set spec {
    kind analog
    kit ihp-sg13g2

    corners {
        tt {
            limits small
            process tt
            vdd 3.3
            temp 27
            params {vreset 2.0 vthresh 1.0}
        }
        ss_3v0_125c {
            limits small
            process ss
            vdd 3
            temp 125.0
            res wcs
            cap wcs
            params {vreset 2 vthresh 1}
        }
        ff_3v6_m40c {
            limits small_full
            process ff
            vdd 3.6
            temp -40
            params {vreset 2.0 vthresh 1.0}
        }
    }

    rows {
        gain {
            limits small
            figure gain.gain_hz_per_na
            cell lfc_converter
            min 84.99
            max 115
            unit Hz/nA
            about {conversion gain at 50 nA}
        }
        current {
            limits small
            figure reference.iref_ua
            cell lfc_bias
            min 0.5
            max 2.5
            unit uA
            at {vdd {3.0 3.6}}
            about {output current into a 1.0 V load}
        }
        offset {
            limits small
            figure offset.offset_mv
            min -20
            max 20
            unit mV
            samples 40
            statistic 3sigma
            corners {tt ss_3v0_125c}
            about {comparator offset, mean +- 3 sigma}
        }
        jitter {
            limits small_full
            figure jitter.period_jitter_pct
            cell lfc_converter
            max 0.5
            unit %
            stretch true
            corners {tt}
            about {rms period jitter at 50 nA}
        }
    }
}
