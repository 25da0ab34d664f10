"""Deck lines that the command benches share, as format templates."""

# trim pins driven from the code parameter, each through 1 kohm
CODE_PINS = """\
vt3 t3d 0 {{vdd*floor(code/8)}}
vt2 t2d 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vt1 t1d 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt0 t0d 0 {{vdd*(code-2*floor(code/2))}}
rt3 t3d t3 1k
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k
"""

# supply and reference current, then the pins
SUPPLY = """\
vsup vcc 0 {{vdd}}
iref vcc iref 100u
rref vcc iref 1meg
""" + CODE_PINS
