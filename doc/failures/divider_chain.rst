Open divider chain
==================

Seen by the stress bench's stand-in circuit: the tap and the unit above it sat
at the same voltage and the ten lower units at 0 V.

Cause. The divider's script started the first unit below the tap on the node
of the unit above it, so the lower ten units hung off a node that nothing
drove.

Fix. The first lower unit starts on the tap. The divider bench prints the ratio
error and the current of the chain.
