So's gate pulled under the rail by its own well
===============================================

Seen in the core bench at ss_cold: So conducted from the rail into t2 by up
to 0.64 V of source-gate voltage, a few ns after S1 turned on.

Cause. So's shifter ran from wso. The t2 side of the well turns on before So,
when t2 may still be below the rail, and wso followed t2 down. So's off level
went down with it.

Fix. So's shifter runs from the rail itself. The off gate then blocks the rail
whatever the well does, and a t2 above the rail can only conduct forward.
