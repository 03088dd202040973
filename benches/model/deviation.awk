# ==============================================================================
# deviation.awk    relative deviation of a figure from its reference, in %
# ==============================================================================

BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (figure !~ number || reference !~ number || reference + 0 <= 0) {
        print "error: cannot compare '" figure "' with '" reference "'"
        exit 1
    }
    difference = figure - reference
    if (difference < 0) difference = -difference
    printf "%.4f\n", 100 * difference / reference
}
