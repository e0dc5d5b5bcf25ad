"""Spine macros (library agate_spines), the SDF of sta/spine_top.v and the timed path through it."""
