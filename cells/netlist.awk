# Leaf netlist finishing

function add(net) {
    if (net != "vdd" && net != "vss" && net != "0" && !(net in seen)) { seen[net] = 1; order[++n] = net }
}

# Read the parameter defaults from the schematic's template
# xschem leaves a top-level subcircuit's parameters off its .subckt line.
FNR == NR {
    if ($0 ~ /^K \{/) in_k = 1
    if (in_k && match($0, /template="[^"]*"/)) {
        params = substr($0, RSTART + 10, RLENGTH - 11)
        gsub(/name=[^ ]*/, "", params)
        gsub(/^ +| +$/, "", params)
    }
    if (in_k && $0 ~ /^\}/) in_k = 0
    next
}

# Wire load on every non-supply net, ports included, times mult for parallel copies
/^\.subckt/ {
    for (i = 3; i <= NF; i++) add($i)
    print (params != "" ? $0 " " params : $0)
    load = (params ~ /(^| )mult=/) ? "{cwire*cscale*mult}" : "{cwire*cscale}"
    next
}
/^[Mm]/ { for (i = 2; i <= 5; i++) add($i); print; next }
/^[RrCc]/ { add($2); add($3); print; next }
/^\.ends/ {
    for (k = 1; k <= n; k++) printf "Cwire%d %s vss %s\n", k, order[k], load
    n = 0; delete seen; print; next
}
{ print }
