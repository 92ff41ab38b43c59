#!/bin/sh
# Rewrites the layout faults against the current layout/wt_core.py:
# tests/faults/gate_contact_missing.patch (caught by LVS) and tests/faults/antenna_diodes_missing.patch
# (caught by the antenna deck, tests/test_antenna.py).
set -e
tmp=$(mktemp -d)
mkdir -p "$tmp/a/layout" "$tmp/b/layout"
cp layout/wt_core.py "$tmp/a/layout/"

grep -v 'square("cont", gx, y + w + 0.38, 0.08)' layout/wt_core.py > "$tmp/b/layout/wt_core.py"
{
    printf 'deliberate test bug: the gate pads above the MOS units of 0.3 um length or more are drawn without\n'
    printf 'their contact, so Metal1 never reaches their poly and those gates float\n'
    (cd "$tmp" && diff -u --label a/layout/wt_core.py --label b/layout/wt_core.py a/layout/wt_core.py b/layout/wt_core.py || true)
} > tests/faults/gate_contact_missing.patch

grep -v 'draw_diode(self.diode, ' layout/wt_core.py > "$tmp/b/layout/wt_core.py"
{
    printf 'deliberate test bug: the antenna diodes over the switch gates are left out of the drawing while\n'
    printf 'the schematic keeps them, so each switch gate hangs on its code line with no diode\n'
    (cd "$tmp" && diff -u --label a/layout/wt_core.py --label b/layout/wt_core.py a/layout/wt_core.py b/layout/wt_core.py || true)
} > tests/faults/antenna_diodes_missing.patch
rm -r "$tmp"
