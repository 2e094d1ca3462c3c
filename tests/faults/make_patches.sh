#!/usr/bin/env bash
# Writes unit_switch_polarity.patch against the committed xschem/gm_cell.sch. Rerun it whenever that schematic changes.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the unit-switch gate net of gm_cell moves from mode to moden
mkdir -p "$work/a/xschem" "$work/b/xschem"
cp "$root/xschem/gm_cell.sch" "$work/a/xschem/"
cp "$root/xschem/gm_cell.sch" "$work/b/xschem/"
sheet="$work/b/xschem/gm_cell.sch"
labels=$(grep -c '^C {lab_pin.sym} .*lab=mode}$' "$sheet" || true)
[ "$labels" -eq 2 ] || { echo "expected two mode labels (one per switch pair) in gm_cell.sch, found $labels" >&2; exit 1; }

# The wires keep the net name xschem saved on them, so they are renamed with the labels.
sed -i -e '/^C {lab_pin.sym} /s/lab=mode}$/lab=moden}/' -e '/^N /s/{lab=mode}$/{lab=moden}/' "$sheet"

{
  printf 'Deliberate test bug: the unit switches of gm_cell take moden where they need mode.\n'
  printf 'The two labels on the switch gates (and the wires under them) are renamed, so all four\n'
  printf 'switch gates (MSPP, MSNP, MSPN, MSNN) move to moden. In narrow mode the switched units\n'
  printf 'are held off and in wide mode all three run, so Gm no longer matches between the modes\n'
  printf 'and the wide-mode cutoff moves up. Written by tests/faults/make_patches.sh.\n\n'
  (cd "$work" && diff -u --label a/xschem/gm_cell.sch --label b/xschem/gm_cell.sch a/xschem/gm_cell.sch b/xschem/gm_cell.sch || true)
} > "$root/tests/faults/unit_switch_polarity.patch"
(cd "$root" && patch -p1 --dry-run -s < tests/faults/unit_switch_polarity.patch)
