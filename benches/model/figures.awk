# ==============================================================================
# figures.awk    named figures of a simulation log, checked
# ==============================================================================

# Prints "name = value" for every name in the variable names, in that order.
# Fails when the log reports an error, or when a name is missing, printed
# twice with different values, or not a plain number.

BEGIN {
    count = split(names, wanted, " ")
    if (count == 0) {
        print "error: no figures asked for"
        exit 1
    }
    for (i = 1; i <= count; i++) asked[wanted[i]] = 1
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
}

/^[Ee]rror/ || /^FATAL/ {
    failed = failed "\nerror: " FILENAME ": " $0
}

$2 == "=" && ($1 in asked) {
    value = $0
    sub(/^[^=]*= */, "", value)
    sub(/ *$/, "", value)
    if (value !~ number) {
        failed = failed "\nerror: " FILENAME ": " $1 " is not a number: '" value "'"
    } else if (($1 in found) && found[$1] + 0 != value + 0) {
        failed = failed "\nerror: " FILENAME ": " $1 " printed twice with different values"
    }
    found[$1] = value
}

END {
    for (i = 1; i <= count; i++)
        if (!(wanted[i] in found))
            failed = failed "\nerror: " FILENAME ": no figure " wanted[i]
    if (failed != "") {
        print substr(failed, 2)
        exit 1
    }
    for (i = 1; i <= count; i++) print wanted[i] " = " found[wanted[i]]
}
