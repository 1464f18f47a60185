# awk -f scripts/bus-lane-power-figures.awk with -v for each figure (scripts/bench-bus-lane-power)

function larger(first, second) {
    return first > second ? first : second
}

function error_pct(sta, spice) {
    return (sta > spice ? sta - spice : spice - sta) / spice * 100
}

function refuse(text) {
    print "bench-bus-lane-power: " text > "/dev/stderr"
    exit 1
}

function number(name, value) {
    if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        refuse(name " = '" value "' is no number")
}

BEGIN {
    number("period", period)
    number("vdd", vdd)
    number("low", low)
    number("high", high)
    number("sta_enabled", sta_enabled)
    number("spice_enabled", spice_enabled)
    number("sta_disabled", sta_disabled)
    number("spice_disabled_low", spice_disabled_low)
    number("spice_disabled_high", spice_disabled_high)

    if (!(spice_enabled > 0) || !(spice_disabled_low > 0) || !(spice_disabled_high > 0))
        refuse("ngspice power " spice_enabled " W enabled and " spice_disabled_low " W and " spice_disabled_high \
            " W disabled (bus at 0 and 1), where each must be above zero")
    if (!(vdd > 0))
        refuse("supply " vdd " V is not above zero")

    # OpenSTA books switching power as full swings, so Z must reach both rails
    if (!(low <= 0.02 * vdd) || !(high >= 0.98 * vdd))
        refuse(sprintf("Z swings from %.4g V to %.4g V in the enabled run, short of 2%% of each rail of %.4g V, " \
            "so the period of %.4g ns is too short for a valid comparison", low, high, vdd, period * 1e9))

    # the library holds the larger hidden energy over the bus level
    spice_disabled = larger(spice_disabled_low, spice_disabled_high)

    printf "bus_lane_power_enabled_error_pct = %.6g\n", error_pct(sta_enabled, spice_enabled)
    printf "bus_lane_power_disabled_error_pct = %.6g\n", error_pct(sta_disabled, spice_disabled)
    printf "period_ns = %.6g\n", period * 1e9
    printf "sta_enabled_power_uW = %.6g\n", sta_enabled * 1e6
    printf "spice_enabled_power_uW = %.6g\n", spice_enabled * 1e6
    printf "spice_enabled_low_V = %.6g\n", low
    printf "spice_enabled_high_V = %.6g\n", high
    printf "sta_disabled_power_uW = %.6g\n", sta_disabled * 1e6
    printf "spice_disabled_low_power_uW = %.6g\n", spice_disabled_low * 1e6
    printf "spice_disabled_high_power_uW = %.6g\n", spice_disabled_high * 1e6
    printf "spice_disabled_power_uW = %.6g\n", spice_disabled * 1e6
}
