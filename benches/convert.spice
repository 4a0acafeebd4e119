* bench {i}: {cell} ({corner}); A = gain x u, u a unit pulse, gain = the swing of the run
V{i}dd vdd{i} 0 {vdd}
E{i}a a{i} 0 u 0 1.0
X{i} {ports} {cell}
{loads}
