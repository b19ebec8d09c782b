#!/bin/sh
# usage: sh xschem/picture.sh CELL OUT.png, run from the project root
set -u

if [ $# -ne 2 ]; then
    echo "usage: sh xschem/picture.sh CELL OUT.png" >&2
    exit 2
fi
cell=$1
out=$(realpath -m "$2")
here=$(cd "$(dirname "$0")" && pwd)

# a schematic, or else the symbol of that name
file=$cell.sch
[ -f "$here/$file" ] || file=$cell.sym
if [ ! -f "$here/$file" ]; then
    echo "no schematic or symbol xschem/$cell" >&2
    exit 1
fi
if ! command -v xvfb-run > /dev/null; then
    echo "xschem draws a png only on a display: apt-get install -y xvfb" >&2
    exit 1
fi

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# the kit's xschemrc sources the menus of the kit named in PDK, so name this one
export PDK=ihp-sg13g2
mkdir -p "$HOME/.xschem"

script=$(mktemp /tmp/picture.XXXXXX)
trap 'rm -f "$script"' EXIT

# width from the drawing's size, so its 0.2 texts stay legible, and height from its aspect
cat > "$script" << EOF
lassign [xschem get bbox] x1 y1 x2 y2
set width [expr {min(2200, max(800, int(0.75 * (\$x2 - \$x1))))}]
set height [expr {int(\$width * (\$y2 - \$y1) / (\$x2 - \$x1)) + 40}]
if {\$height > 1600} {set height 1600}
if {\$height < 300} {set height 300}
xschem print png {$out} \$width \$height
xschem exit closewindow force
EOF

# xschem exits 0 or 1 whatever it printed, so the png itself is checked
rm -f "$out"
cd "$here" || exit 1
timeout 120 xvfb-run -a xschem -q --rcfile xschemrc --tcl 'set dark_colorscheme 0' \
    --script "$script" "$file" < /dev/null > /dev/null 2>&1

if [ ! -s "$out" ]; then
    echo "no picture of $cell written" >&2
    exit 1
fi
echo "$out"
