#!/usr/bin/env bash
# benches/nodeset.sh -- sourced by the command benches that start from the references' operating
# point (benches/chars.sh, benches/lane.sh, benches/dac.sh).
#
# Why: signoff runs ngspice in its HSPICE compatibility mode, in which every `op`, and every point
# of a `.dc` sweep, is solved from scratch. The two-stage amplifiers of dacref (and the bandgap's
# loop) make Newton's method cycle from a cold start, so each such point falls back to gmin
# stepping (2 to 5 s a point on a small deck), and in the whole lane at ff all of ngspice's
# fallbacks failed. Given node sets at the solution, Newton converges in a few iterations
# (docs/notes/dacref-dc-sweep.md). So a bench solves the references once, in a small deck, and the
# decks that follow include the solution as .nodeset lines.
#
# nodesets OPFILE PATTERN [ic]: prints the .nodeset lines (with `ic`, .ic lines) for the nodes whose
# names match the extended regular expression PATTERN, read from OPFILE, the output of ngspice's
# `print all` after an `op` in a deck with no .save lines (lines "name = value"). Device-internal
# nodes and branch currents (names holding '#') are left out. A file with no matching node fails.
# A .nodeset is a starting guess for Newton's method, released before the solution is accepted;
# a .ic (without uic) holds its node at the value through a transient's operating point and
# releases it at time 0 (benches/lane.sh says why the lane's windows use that).
nodesets() {
    local op=$1 pat=$2 card=.nodeset
    [ "${3:-}" = ic ] && card=.ic
    [ -s "$op" ] || { echo "error: nodesets: $op is missing or empty" >&2; return 1; }
    awk -v pat="$pat" -v card="$card" '
        $2 == "=" && NF == 3 && $1 !~ /#/ && $1 ~ pat { printf "%s v(%s)=%s\n", card, $1, $3; n++ }
        END { if (!n) { print "error: nodesets: no node matches in " FILENAME > "/dev/stderr"; exit 1 } }' "$op"
}
