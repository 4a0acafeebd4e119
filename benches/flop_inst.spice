* {cell} instance {inst} ({kind}): own D source, shared CLK and supply, load on Q
V{inst}d d_{inst} 0 PULSE({pulse})
X{inst} {ports} {subckt}
{loads}
