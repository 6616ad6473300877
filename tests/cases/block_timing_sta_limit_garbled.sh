# deliberate test bug: a stand-in for OpenSTA that runs the real one ($UCRUX_REAL_STA) and garbles the slew figure of the first pin row of the first max-transition report (1.2.3 in its place), so that a number the gate reads is not one
set -o pipefail
"$UCRUX_REAL_STA" "$@" | sed '0,/^\S\+ \+[0-9.]\+ \+[0-9.]\+ \+[0-9.]\+ (MET)$/s/^\(\S\+ \+[0-9.]\+ \+\)[0-9.]\+\( \+[0-9.]\+ (MET)\)$/\11.2.3\2/'
