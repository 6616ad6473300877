# deliberate test bug: a stand-in for OpenSTA that runs the real one ($UCRUX_REAL_STA) and garbles the first slack number it prints (1.2.3 in its place), so that a number the gate reads is not one
set -o pipefail
"$UCRUX_REAL_STA" "$@" | sed '0,/ slack (MET)$/s/^\( *\)-\?[0-9][0-9.]* \( *slack (MET)\)$/\11.2.3 \2/'
