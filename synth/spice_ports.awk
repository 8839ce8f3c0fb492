# SUBCKT HEADERS
tolower($1) == ".subckt" {
    flush()
    name = $2
    pins = ""
    for (i = 3; i <= NF; i++)
        pins = pins " " $i
    open = 1
    next
}

# CONTINUATION LINES
/^\+/ && open {
    for (i = 2; i <= NF; i++)
        pins = pins " " $i
    next
}

{ flush() }

END { flush() }

# MODULE TEXT
# Signal pins are declared inout because only the order matters here; the
# supply pins are inputs so that add -global_input accepts them.
function flush(    count, list, i, sep) {
    if (!open)
        return
    open = 0
    count = split(pins, list, " ")
    printf "module %s (", name
    sep = ""
    for (i = 1; i <= count; i++) {
        printf "%s%s", sep, list[i]
        sep = ", "
    }
    print ");"
    for (i = 1; i <= count; i++) {
        if (list[i] ~ /^(VGND|VNB|VPB|VPWR)$/)
            printf "    input %s;\n", list[i]
        else
            printf "    inout %s;\n", list[i]
    }
    print "endmodule"
    print ""
}
