#!/usr/bin/env bash
# Deliberate test bug: doubles l= of one series NMOS in the fa_2 carry stack,
# a build step that signoff runs on its copy of the extracted netlist
set -euo pipefail
export LC_ALL=C

cell=sky130_fd_sc_hd__fa_2
netlist=${1:-build/extracted/$cell.spice}
script=$(basename "$0")

fail() {
    echo "$script: $*" >&2
    exit 1
}

[[ -f $netlist ]] || fail "no netlist at $netlist"
[[ -r $netlist ]] || fail "cannot read $netlist"

# find the device
found=$(awk -v cell="$cell" -v script="$script" '
function fail(message) {
    print script ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

function supply(net) {
    return net == "VGND" || net == "VPWR" || net == "VNB" || net == "VPB"
}

tolower($1) == ".subckt" && $2 == cell {
    if (seen) fail("subcircuit " cell " appears twice")
    seen = 1
    inside = 1
    for (k = 3; k <= NF; k++) port[$k] = 1
    next
}

inside && tolower($1) == ".ends" {
    inside = 0
    closed = 1
    next
}

!inside { next }

/^[ \t]*$/ || /^[ \t]*\*/ { next }

/^\+/ { fail("line " NR ": continuation lines are not read") }

/^[CcRr]/ { next }

/^[XxMm]/ {
    if (NF < 6) fail("line " NR ": device " $1 " has " NF " fields, at least 6 were expected")
    if ($6 ~ /nfet/) type = "n"
    else if ($6 ~ /pfet/) type = "p"
    else fail("line " NR ": device " $1 " has model " $6 ", which is neither an nfet nor a pfet")
    n++
    name[n] = $1; drain[n] = $2; gate[n] = $3; source[n] = $4; kind[n] = type; row[n] = NR
    lengths = 0
    for (k = 7; k <= NF; k++) {
        if ($k ~ /^l=/) {
            lengths++
            length_text[n] = substr($k, 3)
        }
    }
    count_l[n] = lengths
    next
}

{ fail("line " NR ": cannot read \"" $0 "\" inside " cell) }

END {
    if (failed) exit 1
    if (!seen) fail("no subcircuit " cell)
    if (!closed) fail("subcircuit " cell " has no .ends")
    split("A B COUT VGND", needed, " ")
    for (k = 1; k <= 4; k++)
        if (!(needed[k] in port)) fail("subcircuit " cell " has no port " needed[k])

    # carry node, the gate of the COUT inverter
    for (i = 1; i <= n; i++) {
        if (drain[i] != "COUT" && source[i] != "COUT") continue
        if (kind[i] == "n") on_n[gate[i]] = 1
        else on_p[gate[i]] = 1
    }
    nodes = 0
    for (net in on_n) {
        if (net in on_p) {
            nodes++
            inner = net
        }
    }
    if (nodes != 1) fail(nodes " nets gate both an NMOS and a PMOS on COUT, exactly one was expected")
    if (supply(inner) || inner in port) fail("the net driving COUT (" inner ") is a port")

    # We edit the upper device of the A and B pair, the one on the carry node.
    # Its partner below must join the middle net to VGND.
    candidates = 0
    for (i = 1; i <= n; i++) {
        if (kind[i] != "n" || (gate[i] != "A" && gate[i] != "B")) continue
        if (drain[i] == inner) middle = source[i]
        else if (source[i] == inner) middle = drain[i]
        else continue
        if (middle == inner || supply(middle) || middle in port) continue
        partner_gate = gate[i] == "A" ? "B" : "A"
        for (j = 1; j <= n; j++) {
            if (j == i || kind[j] != "n" || gate[j] != partner_gate) continue
            if ((drain[j] == middle && source[j] == "VGND") || (source[j] == middle && drain[j] == "VGND")) {
                candidates++
                pick = i
                middle_of[i] = middle
                partner = j
                list = list " " name[i]
                break
            }
        }
    }
    if (candidates == 0) fail("no NMOS gated by A or B joins " inner " to a net that reaches VGND through the other of A and B")
    if (candidates > 1) fail(candidates " devices match (" substr(list, 2) "), exactly one was expected")

    # doubled length
    if (count_l[pick] != 1) fail("line " row[pick] ": device " name[pick] " has " count_l[pick] " l= fields, exactly one was expected")
    old = length_text[pick]
    if (old !~ /^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) fail("line " row[pick] ": device " name[pick] " has length \"" old "\", which is not a plain number")
    printf "%d\t%s\t%s\t%.10g\tgate %s between %s and %s, in series with %s gate %s to VGND\n", row[pick], name[pick], old, 2 * old, gate[pick], inner, middle_of[pick], name[partner], gate[partner]
}
' "$netlist") || exit 1

IFS=$'\t' read -r line device old new connections <<<"$found"

# edit that line only
edited=$(mktemp "$netlist.XXXXXX")
trap 'rm -f "$edited"' EXIT
awk -v line="$line" -v new="l=$new" '
FNR == line {
    if (!match($0, /(^|[ \t])l=[^ \t]*/)) exit 2
    start = RSTART
    size = RLENGTH
    if (substr($0, start, 1) != "l") {
        start++
        size--
    }
    $0 = substr($0, 1, start - 1) new substr($0, start + size)
}
{ print }
' "$netlist" >"$edited" || fail "line $line of $netlist lost its l= field"

# exactly one line changed
changed=$(awk '
NR == FNR { before[FNR] = $0; lines = FNR; next }
FNR > lines || before[FNR] != $0 { changed++ }
{ after = FNR }
END { print (after == lines ? changed + 0 : "count") }
' "$netlist" "$edited")
[[ $changed != count ]] || fail "the edit changed the line count of $netlist"
[[ $changed == 1 ]] || fail "the edit changed $changed lines of $netlist, exactly one was expected"

cat "$edited" >"$netlist"
echo "$script: $device ($connections) l=$old -> l=$new in $netlist"
