# Small-signal measurements for the front end benches
#
# Each proc returns the lines of an ngspice .control block that runs one analysis and prints
# figures as "name = number". The deck drives a 1 V AC source at node port through 75 ohm into
# node line, and names the pin and the differential output nodes it measures.

namespace eval measure {}

# Input match: |S11| at line, on a linear grid that lands on 1.0 and 1.5 GHz
# The 1e-9 floor keeps db() defined for a perfect match. Given a file, the curve is also written
# there as frequency (Hz) and |S11| (dB), one point a line; ngspice's wrdata takes no quoted
# name, so the path must hold no spaces.
proc measure::match {{curve ""}} {
    set lines {
        "ac lin 150 10meg 1.5g"
        "let gamma = 2*v(line) - 1"
        "let s11 = db(mag(gamma) + 1e-9)"
        "let below_1g = real(frequency) le 1.0001e9"
        "let s11_max_db = vecmax(s11)"
        "let s11_1g_max_db = vecmax(s11*below_1g - 1000*(1 - below_1g))"
        "let s11_1500_db = s11\[length(s11) - 1\]"
        "echo \"s11_max_db = $&s11_max_db\""
        "echo \"s11_1g_max_db = $&s11_1g_max_db\""
        "echo \"s11_1500_db = $&s11_1500_db\""
    }
    if {$curve ne ""} {
        if {[regexp {\s} $curve]} {
            error "measure: the curve file '$curve' holds a space"
        }
        lappend lines "wrdata $curve s11"
    }
    return [join $lines \n]
}

# Differential gain at 10 MHz from the pin
proc measure::gain {pin positive negative} {
    return [join [list \
        "ac lin 1 10meg 10meg" \
        "let gain_db = db((v($positive) - v($negative))/v($pin))" \
        "echo \"gain_db = \$&gain_db\""] \n]
}

# Boost at 1.5 GHz over 10 MHz, and the -3 dB corner of an inner differential node pair
proc measure::boost {pin positive negative inner_positive inner_negative} {
    return [join [list \
        "ac dec 40 10meg 20g" \
        "let chain = db((v($positive) - v($negative))/v($pin))" \
        "let inner = db((v($inner_positive) - v($inner_negative))/v($pin))" \
        "meas ac low find chain at=10meg" \
        "meas ac high find chain at=1.5g" \
        "let boost_db = high - low" \
        "meas ac inner_low find inner at=10meg" \
        "let inner_corner = inner_low - 3" \
        "meas ac inner_pole when inner=inner_corner fall=1" \
        "let inner_pole_ghz = inner_pole/1e9" \
        "echo \"boost_db = \$&boost_db\"" \
        "echo \"inner_pole_ghz = \$&inner_pole_ghz\""] \n]
}

# Fundamental amplitude of the pin and of the differential output after a linearize; the
# window from start to the end of the run must hold a whole number of cycles. The window is a
# Hann window: the pin's bias still settles after the tone starts, and through a flat window that
# drift read the 20 mV step of the compression sweep 0.54 dB high at tt.
proc measure::fundamental {frequency start pin positive negative} {
    return [join [list \
        "let w = 2*pi*$frequency" \
        "let span = vecmax(time) - $start" \
        "let window = (time ge $start)*(1 - cos(2*pi*(time - $start)/span))/2" \
        "let ci = v($pin)*cos(w*time)*window" \
        "let si = v($pin)*sin(w*time)*window" \
        "let co = (v($positive) - v($negative))*cos(w*time)*window" \
        "let so = (v($positive) - v($negative))*sin(w*time)*window" \
        "let amplitude_in = 2*sqrt(mean(ci)^2 + mean(si)^2)/mean(window)" \
        "let amplitude_out = 2*sqrt(mean(co)^2 + mean(so)^2)/mean(window)"] \n]
}

# Harmonic amplitudes of the differential output after a linearize, through a Hann window from
# start to the end of the run, which must hold a whole number of cycles of the fundamental. Prints
# the pin's fundamental as "pin_amplitude" and each harmonic k of the output as "harmonic_k", and
# the total distortion of harmonics 2 to count as "thd_pct".
proc measure::distortion {frequency start count pin positive negative} {
    set lines [list \
        "let span = vecmax(time) - $start" \
        "let window = (time ge $start)*(1 - cos(2*pi*(time - $start)/span))/2" \
        "let differential = v($positive) - v($negative)" \
        "let ci = v($pin)*cos(2*pi*$frequency*time)*window" \
        "let si = v($pin)*sin(2*pi*$frequency*time)*window" \
        "let pin_amplitude = 2*sqrt(mean(ci)^2 + mean(si)^2)/mean(window)" \
        "echo \"pin_amplitude = \$&pin_amplitude\"" \
        "let harmonic_power = 0"]
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines \
            "let co = differential*cos(2*pi*[expr {$k * $frequency}]*time)*window" \
            "let so = differential*sin(2*pi*[expr {$k * $frequency}]*time)*window" \
            "let harmonic_$k = 2*sqrt(mean(co)^2 + mean(so)^2)/mean(window)" \
            "echo \"harmonic_$k = \$&harmonic_$k\""
        if {$k > 1} {
            lappend lines "let harmonic_power = harmonic_power + harmonic_${k}^2"
        }
    }
    lappend lines \
        "let thd_pct = 100*sqrt(harmonic_power)/harmonic_1" \
        "echo \"thd_pct = \$&thd_pct\""
    return [join $lines \n]
}
