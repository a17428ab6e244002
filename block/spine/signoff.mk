# The spine block's sign-off corners (SPEC.md, "Block sign-off values").
# Each is a corner of mk/corners.mk, which gives its Liberty files and
# VDDH; here, the kit's OpenRCX rules it is extracted with,
# libs.tech/librelane/openrcx/ihp-sg13g2.<rules>.magic.rules.
# Read by mk/block.mk only: editing it does not re-run the flow.
BLOCK_CORNERS := typ slow fast
block_rc.typ  := nom
block_rc.slow := max
block_rc.fast := min
