# ==============================================================================
# spectrum.awk    tone, harmonics and largest spur of a sampled record
# ==============================================================================

# Reads "time value" lines, evenly spaced and holding whole periods of the
# tone (variable tone, Hz), and takes the DFT at every multiple of the record's
# bin up to the variable top (Hz). Prints the tone's amplitude against the
# variable input (the tone's amplitude at the input), THD from harmonics 2 to
# 5, the largest bin that is not the tone or a harmonic, and the median bin,
# both against the tone.

BEGIN {
    n = 0
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (tone !~ number || top !~ number || input !~ number || tone <= 0 || input <= 0) {
        print "error: tone, top and input must be positive numbers"
        bad = 1
        exit 1
    }
}

NF != 2 || $1 !~ number || $2 !~ number {
    print "error: line " NR " is not a time and a value: '" $0 "'"
    bad = 1
    exit 1
}

{
    t[n] = $1
    x[n] = $2
    n++
}

END {
    if (bad) exit 1
    if (n < 16) {
        print "error: " n " samples are too few"
        exit 1
    }
    step = (t[n - 1] - t[0]) / (n - 1)
    span = n * step
    periods = tone * span
    if (step <= 0 || periods < 1 || (periods - int(periods + 0.5)) ^ 2 > 1e-6) {
        print "error: the record does not hold whole periods of " tone " Hz"
        exit 1
    }

    pi = 3.14159265358979
    bins = int(top * span + 0.5)
    tone_bin = int(periods + 0.5)
    for (k = 1; k <= bins; k++) {
        re = 0
        im = 0
        w = 2 * pi * k / n
        for (i = 0; i < n; i++) {
            re += x[i] * cos(w * i)
            im += x[i] * sin(w * i)
        }
        amplitude[k] = 2 * sqrt(re * re + im * im) / n
    }
    if (tone_bin > bins) {
        print "error: the tone lies above " top " Hz"
        exit 1
    }

    fundamental = amplitude[tone_bin]
    harmonics = 0
    for (h = 2; h <= 5 && h * tone_bin <= bins; h++) harmonics += amplitude[h * tone_bin] ^ 2
    spur = 0
    spur_hz = 0
    m = 0
    for (k = 1; k <= bins; k++) {
        if (k % tone_bin == 0) continue
        floor_list[++m] = amplitude[k]
        if (amplitude[k] > spur) {
            spur = amplitude[k]
            spur_hz = k / span
        }
    }
    asort_floor(floor_list, m)
    median = floor_list[int((m + 1) / 2)]

    printf "gain_db = %.4f\n", 20 * log(fundamental / input) / log(10)
    printf "thd_db = %.2f\n", decibels(sqrt(harmonics) / fundamental)
    printf "spur_dbc = %.2f\n", decibels(spur / fundamental)
    printf "spur_hz = %.1f\n", spur_hz
    printf "floor_dbc = %.2f\n", decibels(median / fundamental)
}

# an amplitude ratio in dB, with -400 dB for nothing at all
function decibels(ratio) {
    return ratio > 0 ? 20 * log(ratio) / log(10) : -400
}

# insertion sort, ascending
function asort_floor(list, size,    i, j, value) {
    for (i = 2; i <= size; i++) {
        value = list[i]
        for (j = i - 1; j >= 1 && list[j] > value; j--) list[j + 1] = list[j]
        list[j + 1] = value
    }
}
