DC sweep ending before the output leaves the line
=================================================

What failed
-----------

With the photocurrent swept from 0 to 40 uA, the dc bench gave no figures at the fast corner. The
output reached only 1.11 V at 40 uA (22.7 kOhm at bcs) against a 1.32 V supply, so it never left
the transfer line by 0.2 % of full scale, and dc_post.py stopped with "the output never leaves
the line".

Cause
-----

40 uA is only 1.4 times full scale, which is past the output limit at tt and slow but not with
the low rppd of the fast corner and its higher supply.

Fix
---

The sweep now runs from 0 to 60 uA. The fast corner then leaves the line at 1.256 V. The script
keeps failing rather than reporting the last point when a sweep never leaves the line, so a too
short sweep cannot pass as a swing.
