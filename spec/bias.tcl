# Beta-multiplier reference specification
set spec {
    kind analog
    kit ihp-sg13g2

    corners {
        tt {
            limits bias
            process tt
            vdd 3.3
            temp 27
            params {vreset 2.0 vthresh 1.0}
        }
        ss_3v0_125c {
            limits bias
            process ss
            vdd 3.0
            temp 125
            res wcs
            cap wcs
            params {vreset 2.0 vthresh 1.0}
        }
        ff_3v6_m40c {
            limits bias
            process ff
            vdd 3.6
            temp -40
            res bcs
            cap bcs
            params {vreset 2.0 vthresh 1.0}
        }
    }

    rows {
        current {
            limits bias
            figure reference.iref_ua
            cell lfc_bias
            min 0.5
            max 2.5
            unit uA
            at {vdd {3.0 3.6}}
            about {output current into a 1.0 V load, sized for 1 uA at the typical corner}
        }
        line {
            limits bias
            figure reference.line_pct
            cell lfc_bias
            min -2
            max 2
            unit %
            about {change of the output current from 3.0 V to 3.6 V, as a share of its value at 3.3 V}
        }
        startup {
            limits bias
            figure startup.start_us
            cell lfc_bias
            max 20
            unit us
            at {vdd {3.0 3.6}}
            about {time from the start of a 10 us supply ramp until the output current is within 5 % of its final value}
        }
        biased_gain {
            limits bias
            figure biased.gain_hz_per_na
            cell lfc_bias
            min 85
            max 115
            unit Hz/nA
            about {converter gain at 50 nA with its comparator biased by this reference}
        }
        biased_offset {
            limits bias
            figure biasedoffset.offset_mv
            cell lfc_bias
            min -20
            max 20
            unit mV
            samples 40
            statistic 3sigma
            about {comparator offset with the comparator biased by this reference, mean +- 3 sigma of 40 samples at the typical corner}
        }
    }
}
