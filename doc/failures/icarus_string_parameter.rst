String parameter handed on to an instance in Icarus
===================================================

What failed
-----------

The model bench's step testbench, which passed its own string parameter on
to the model (``mpd_channel_rn #(.PARAMS(PARAM_FILE))``), stopped at
elaboration with "Unable to bind variable \`PARAM_FILE'".

Cause
-----

Icarus 13 can't take a parameter of the enclosing module as the value of a
string parameter of an instance. A literal string works, and so does a
macro that expands to one. The same error comes from a two-module case with
nothing else in it.

Fix
---

The testbenches take their file names as macros (``iverilog -DPARAM_FILE=...``)
and pass ``PARAM_FILE`` to the model. A testbench that instantiates the
model must do the same, or give the file name as a literal.
