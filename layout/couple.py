# sums extracted capacitance between net pairs: couple.py NETLIST [A-B ...] (no pairs: largest 40)
import sys, collections
units = {'f': 1e-15, 'a': 1e-18, 'p': 1e-12, 'n': 1e-9}
def value(s):
    s = s.lower().rstrip('f') if s.lower().endswith('ff') else s.lower()
    for u, m in units.items():
        if s.endswith(u):
            return float(s[:-1]) * m
    return float(s)
pair = collections.Counter()
for line in open(sys.argv[1]):
    f = line.split()
    if len(f) >= 4 and f[0][0] in 'cC' and '=' not in f[3]:
        a, b = sorted((f[1].upper(), f[2].upper()))
        pair[a, b] += value(f[3].split('=')[-1]) * 1e15
if len(sys.argv) > 2:
    for p in sys.argv[2:]:
        a, b = sorted(p.upper().split('-'))
        print(f'{a}-{b} {pair[a, b]:.2f} fF')
else:
    for (a, b), v in pair.most_common(40):
        print(f'{a}-{b} {v:.2f} fF')
