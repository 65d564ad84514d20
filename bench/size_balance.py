#!/usr/bin/env python3
"""Size the function nfets of a 2N-2N2P gate for matched PC-to-output rise (issue 9 item 2).

Rule: every function nfet (not the cross-coupled pair, whose gates are X/X_N) gets
    w = 0.42 um x depth x k_net, rounded to 0.01 um,
where depth is the series depth of the device's path: the fewest devices on a path from its
output (X_N for the network of F, X for the network of !F) through the device to VGND, and k_net
is a per-network factor. One ratio r sets both: k(X_N net) = max(1, r), k(X net) = max(1, 1/r),
so no device is ever narrower than 0.42 x depth. r is found by bracketed secant search
(regula falsi, i.e. bisection with interpolated split points) on the simulated t_rise mismatch
(tests/balance.sh SHORT=1: T = 40 ns, 5 fF, each code once), signed s(r) = (tX - tXN) / max,
which falls as r grows; stop when |s| <= 2% (gate tolerance 5%, checked on the full bench).
Every build re-balances the wiring capacitance (hp12t::balance_wiring), so each step sees its
own matched wiring. Writes the widths into cells/<cell>.tcl and into the w= of the same devices
in cells/<cell>.cdl (and of any cell whose source sources this one, e.g. the _lvt_ variant).
Usage: bench/size_balance.py CELL...   (cell names with or without hp12t__)"""
import math, os, re, subprocess, sys
from collections import defaultdict, deque

TARGET = 0.02
WMAX = 1.26   # widest nfet whose gate pad stays clear of the PC track (y = 2.21 um); wider fails to route
ROOT = os.getcwd()

def parse(src):
    devs = []
    for i, line in enumerate(open(src).read().split('\n')):
        m = re.match(r'(\s*hp12t::device\s+(\S+)\s+nfet\s+)(\S+)(\s+\S+\s+\d+\s+\{(\S+) (\S+) (\S+)\}.*)$', line)
        if m:
            devs.append(dict(line=i, name=m.group(2), w=float(m.group(3)), s=m.group(5), g=m.group(6), d=m.group(7)))
    return devs

def depths(devs):
    fn = [d for d in devs if d['g'] not in ('X', 'X_N')]
    adj = defaultdict(list)
    for d in fn:
        adj[d['s']].append((d['d'], d['name'])); adj[d['d']].append((d['s'], d['name']))
    def dist(a, skip):
        q = deque([(a, 0)]); seen = {a: 0}
        while q:
            n, k = q.popleft()
            if n in ('VGND', 'X', 'X_N') and n != a: continue
            for m, nm in adj[n]:
                if nm != skip and m not in seen: seen[m] = k + 1; q.append((m, k + 1))
        return seen
    out = {}
    for d in fn:
        best = None
        for o in ('X', 'X_N'):
            for a, b in ((d['s'], d['d']), (d['d'], d['s'])):
                da = dist(o, d['name']).get(a, 0 if a == o else None)
                db = dist('VGND', d['name']).get(b, 0 if b == 'VGND' else None)
                if da is None or db is None: continue
                v = da + 1 + db
                if best is None or v < best[0]: best = (v, o)
        out[d['name']] = best
    return out

def widths(devs, r):
    dep = depths(devs)
    k = {'X_N': max(1.0, r), 'X': max(1.0, 1.0 / r)}
    return {n: round(0.42 * v * k[o] + 1e-9, 2) for n, (v, o) in dep.items()}, dep

def write(cell, devs, ws, r):
    src = f'cells/{cell}.tcl'
    lines = open(src).read().split('\n')
    for d in devs:
        if d['name'] in ws:
            lines[d['line']] = re.sub(r'(hp12t::device\s+\S+\s+nfet\s+)\S+', lambda m: m.group(1) + f"{ws[d['name']]:.2f}", lines[d['line']])
    tag = '# sizing: bench/size_balance.py'
    lines = [l for l in lines if not l.startswith(tag)]
    lines.insert(1 if lines[0].startswith('#') else 0, f'{tag} (w = 0.42 x series depth x k, r = {r:.4f}); rerun it after a topology change')
    open(src, 'w').write('\n'.join(lines))
    cdls = [f'cells/{cell}.cdl'] + [f'cells/{c}' for c in os.listdir('cells') if c.endswith('.tcl') and f'{cell}.tcl]' in open(f'cells/{c}').read()]
    for cdl in cdls:
        cdl = cdl.replace('.tcl', '.cdl')
        txt = open(cdl).read().split('\n')
        txt = [l for l in txt if not l.startswith('* function nfet w= written by bench/size_balance.py')]
        for i, l in enumerate(txt):
            m = re.match(r'X(MN\d+)\s', l)
            if m and m.group(1) in ws:
                txt[i] = re.sub(r'\bw=\S+', f"w={ws[m.group(1)]:.2f}", l)
        j = next(i for i, l in enumerate(txt) if l.lower().startswith('.subckt'))
        txt.insert(j + 1, f'* function nfet w= written by bench/size_balance.py (0.42 um x series depth x k, r = {r:.4f})')
        open(cdl, 'w').write('\n'.join(txt))

def measure(cell):
    b = subprocess.run(['tcl/build_cell.sh', cell], capture_output=True, text=True)
    if b.returncode: raise SystemExit(f'{cell}: build failed: {b.stderr.strip()}')
    out = subprocess.run(['tests/balance.sh', cell], capture_output=True, text=True,
                         env=dict(os.environ, SHORT='1', RAW='1', JOBS='1')).stdout
    m = re.search(r'tX ([\d.]+) ns, tXN ([\d.]+) ns', out)
    if not m: raise SystemExit(f'{cell}: no measurement: {out}')
    tx, txn = float(m.group(1)), float(m.group(2))
    return (tx - txn) / max(tx, txn)

def size(cell):
    cell = cell if cell.startswith('hp12t__') else 'hp12t__' + cell
    devs = parse(f'cells/{cell}.tcl')
    def at(r):
        ws, dep = widths(devs, r); write(cell, devs, ws, r); s = measure(cell)
        print(f'{cell}: r = {r:.4f} s = {s:+.4f} widths {ws}', flush=True); return s
    # r range: no width above WMAX on either network
    dep = depths(devs)
    dmax = {o: max([v for v, oo in dep.values() if oo == o] or [1]) for o in ('X', 'X_N')}
    hi = math.log(max(1.0, WMAX / (0.42 * dmax['X_N']))); lo = -math.log(max(1.0, WMAX / (0.42 * dmax['X'])))
    print(f'{cell}: depths {dep}; log r in [{lo:.3f}, {hi:.3f}]', flush=True)
    last = [0.0]
    def at2(x):
        last[0] = x; return at(math.exp(x))
    x0 = 0.0; s0 = at2(0.0)
    if abs(s0) <= TARGET: return cell, 1.0, s0
    # bracket: s falls with r
    a, sa = x0, s0
    b = hi if s0 > 0 else lo
    if b == 0.0: return cell, 1.0, s0
    sb = at2(b)
    if sa * sb > 0: return cell, math.exp(b), sb
    best = (abs(sa), a, sa) if abs(sa) < abs(sb) else (abs(sb), b, sb)
    for _ in range(8):
        if best[0] <= TARGET: break
        x = b - sb * (b - a) / (sb - sa)
        x = min(max(x, min(a, b) + 0.1 * abs(b - a)), max(a, b) - 0.1 * abs(b - a))
        sx = at2(x)
        if abs(sx) < best[0]: best = (abs(sx), x, sx)
        if sx * sa > 0: a, sa = x, sx
        else: b, sb = x, sx
    if best[1] != last[0]:
        ws, _ = widths(devs, math.exp(best[1])); write(cell, devs, ws, math.exp(best[1]))
        subprocess.run(['tcl/build_cell.sh', cell], check=True)
    return cell, math.exp(best[1]), best[2]

if __name__ == '__main__':
    for c in sys.argv[1:]:
        cell, r, s = size(c)
        print(f'SIZED {cell}: r = {r:.4f}, short-bench t_rise mismatch {s:+.4f}')
