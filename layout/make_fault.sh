#!/bin/sh
# Rewrites tests/faults/gate_contact_missing.patch against the current layout/wt_core.py.
set -e
tmp=$(mktemp -d)
mkdir -p "$tmp/a/layout" "$tmp/b/layout"
cp layout/wt_core.py "$tmp/a/layout/"
grep -v 'square("cont", gx, y + w + 0.38, 0.08)' layout/wt_core.py > "$tmp/b/layout/wt_core.py"
{
    printf 'deliberate test bug: the gate pads above the MOS units are drawn without their contact,\n'
    printf 'so Metal1 never reaches the poly and every gate of the core floats\n'
    (cd "$tmp" && diff -u a/layout/wt_core.py b/layout/wt_core.py || true)
} > tests/faults/gate_contact_missing.patch
rm -r "$tmp"
