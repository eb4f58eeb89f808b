Core layout script exiting 0 on its own stops
=============================================

What failed
-----------

``klayout -zz -r layout/mpd_core.py`` with KLAYOUT_PATH unset exited 0,
printed nothing and wrote no GDS. The same held for each of its other stops,
among them the device table out of date with circuits/mpd_opamp.sp: the
script ended before writing, with exit status 0 and no message. make layout
still failed, on its own test that the GDS exists, but only where no GDS was
left from an earlier build.

Cause
-----

The script stopped with ``raise SystemExit("...")``. KLayout's ``-r`` ends
with exit status 0 on SystemExit, whatever its argument, and does not print
the message. A RuntimeError, by contrast, gives status 1 with its message.

Fix
---

layout/mpd_core.py stops through ``stop()``, which prints the message to
stderr and calls ``sys.exit(1)``, as the leaf scripts already did, and checks
that PDK_ROOT names the kit before it reads anything. tests/test_layout_scripts.py
now runs mpd_core.py with the kit missing and with a device widened in a copy
of circuits/mpd_opamp.sp; both tests failed on the old script and pass on
the new one. The make test of a missing kit (tests/test_make_targets.py)
had looked for make's own message that no GDS was written, which the script
now pre-empts; it now looks for the script's message naming the missing kit
and for no GDS. The GDS that the script writes is the same as before
(klayout.db LayoutDiff).
