#!/usr/bin/env python3
"""Router for a slice cell: a hand placement in, a cell table for tech/draw.tcl out.

The grid follows the slice template (tech/rules.tcl): li1 and met1 on half
columns and tracks, met2 on tracks, three gate contact levels, the control
lines, the D and Q pins with their via2 keep-outs. Nets are routed by
negotiated congestion, and a route is accepted only with no conflict left,
same-net notches included. Runs are deterministic for a given seed.
"""
import heapq, itertools, sys, json
from collections import defaultdict, Counter

LEV = {'bot': 0.0, 'ncon': 0.525, 't2': 0.68, 't3': 1.02, 't4': 1.36, 'pcg': 1.53,
       't5': 1.70, 't6': 2.04, 't7': 2.38, 't8': 2.72, 'pcon': 2.875, 'top': 3.40}
LI_LEVELS = ['bot', 'ncon', 't3', 't4', 'pcg', 't5', 't6', 't7', 'pcon', 'top']
import os
LI_H = {'ncon', 't3', 't4', 't5', 't6', 't7', 'pcon'}
M1_LEVELS = ['ncon', 't2', 't3', 't4', 'pcg', 't5', 't6', 't7', 't8', 'pcon']
M1_H = {'t2', 't3', 't4', 't5', 't6', 't7', 't8'}
M2_TRACKS = ['t2', 't3', 't4', 't5', 't6', 't7', 't8']
MCON_LEVELS = ['ncon', 't3', 't4', 'pcg', 't5', 't6', 't7', 'pcon']
SPACE = {'li': 0.17, 'm1': 0.14, 'm2': 0.14, 'poly': 0.21}
HALF = {'li': 0.085, 'm1': 0.07, 'm2': 0.07}
PADLEV = {'pc.n': 't3', 'pc.g': 'pcg', 'pc.p': 't6'}


def X(m):
    return 0.23 * m


def rect(cx, cy, hx, hy):
    return (cx - hx, cy - hy, cx + hx, cy + hy)


def conflict(a, b, s):
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    if dx < s - 1e-9 and dy < s - 1e-9:
        if dx > 0 and dy > 0:
            return dx * dx + dy * dy < s * s - 1e-9
        return True
    return False


class Cell:
    def __init__(self, spec):
        self.spec = spec
        self.S = spec['sites']
        self.M = 2 * self.S
        self.nrow = spec['n']
        self.prow = spec['p']
        self.nets = set()
        self.build()

    # placement parse: list alternating node, gate, node ... starting at node index k0
    def parse_row(self, row, tokens):
        segments = []
        cur = None
        for t in tokens:
            if isinstance(t, int):
                cur = [t]
                segments.append(cur)
            elif t == '||':
                cur = None
            else:
                cur.append(t)
        nodes = {}
        gates = {}
        for segment in segments:
            k = segment[0]
            for i, t in enumerate(segment[1:]):
                if i % 2 == 0:
                    nodes[k] = t
                else:
                    gates[k] = t
                    k += 1
        return nodes, gates

    def build(self):
        self.nodes = {}
        self.gates = {}
        for row, toks in (('n', self.nrow), ('p', self.prow)):
            self.nodes[row], self.gates[row] = self.parse_row(row, toks)
        # gate entries "NET:DEV" or "NET:DEV:dummy"
        self.ginfo = {}
        for row in 'np':
            for c, t in self.gates[row].items():
                parts = t.split(':')
                self.ginfo[(row, c)] = (parts[0], parts[1], len(parts) > 2)
        # contacts: nodes that need a contact
        count = Counter()
        for row in 'np':
            for k, net in self.nodes[row].items():
                count[net] += 1
        internal = set(self.spec.get('internal', []))
        self.contacts = {}
        for row in 'np':
            for k, net in self.nodes[row].items():
                if net in internal and count[net] == 1:
                    continue
                self.contacts[(row, k)] = net

    def poly_fixed(self):
        """poly rects per (row, c) with net"""
        out = []
        for c in range(1, self.S - 1):
            nn = self.ginfo.get(('n', c))
            pp = self.ginfo.get(('p', c))
            x = X(2 * c + 1)
            if nn and pp and nn[0] == pp[0]:
                out.append((nn[0], c, 'both', rect(x, (0.185 + 3.215) / 2, 0.075, (3.215 - 0.185) / 2)))
                continue
            if nn:
                out.append((nn[0], c, 'n', (x - 0.075, 0.185, x + 0.075, 0.865)))
            if pp:
                out.append((pp[0], c, 'p', (x - 0.075, 2.535, x + 0.075, 3.215)))
        return out


def build_graph(cell, opts):
    M = cell.M
    res_shapes = {}   # resource -> list of (layer, rect)
    adj = defaultdict(list)  # node -> list of (node2, edge_resource, base_cost)
    mlo, mhi = 1, M - 1

    def node(layer, m, lev):
        r = ('n', layer, m, lev)
        if r not in res_shapes:
            h = HALF[layer]
            res_shapes[r] = [(layer, rect(X(m), LEV[lev], h, h))]
        return r

    def edge(layer, a, b, cost):
        r = ('e',) + a[1:] + b[1:]
        h = HALF[layer]
        x1, y1 = X(a[2]), LEV[a[3]]
        x2, y2 = X(b[2]), LEV[b[3]]
        res_shapes[r] = [(layer, (min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h))]
        adj[a].append((b, r, cost))
        adj[b].append((a, r, cost))

    banned_m1 = set(opts.get('banned_m1', []))
    # With notch_free, no li leaves a contact line upwards or downwards, and
    # no supply drop is made, on the half column beside a contact. Such li
    # leaves a notch with the contact, or a spacing conflict with it, which
    # the costs cannot see, so negotiation kept choosing it.
    contacted = {(row, 2 * k) for row, k in cell.contacts} if opts.get('notch_free') else set()

    def beside(row, m):
        return (row, m - 1) in contacted or (row, m + 1) in contacted

    # li
    for m in range(mlo, mhi + 1):
        for i in range(len(LI_LEVELS) - 1):
            a, b = LI_LEVELS[i], LI_LEVELS[i + 1]
            if a == 'bot' or b == 'top':
                continue
            if (a == 'ncon' and beside('n', m)) or (b == 'pcon' and beside('p', m)):
                continue
            edge('li', node('li', m, a), node('li', m, b), 1.0 * (LEV[b] - LEV[a]) / 0.34)
        for lev in LI_H:
            if m < mhi:
                edge('li', node('li', m, lev), node('li', m + 1, lev), 0.7)
    # m1
    for m in range(mlo, mhi + 1):
        if m in banned_m1:
            continue
        for i in range(len(M1_LEVELS) - 1):
            a, b = M1_LEVELS[i], M1_LEVELS[i + 1]
            edge('m1', node('m1', m, a), node('m1', m, b), 1.5 * (LEV[b] - LEV[a]) / 0.34)
        for lev in M1_H:
            if m < mhi and m + 1 not in banned_m1:
                edge('m1', node('m1', m, lev), node('m1', m + 1, lev), 1.2)
    # m2
    for t in M2_TRACKS:
        for m in range(mlo, mhi):
            edge('m2', node('m2', m, t), node('m2', m + 1, t), 1.0)
    # vias
    for m in range(mlo, mhi + 1):
        if m in banned_m1:
            continue
        for lev in MCON_LEVELS:
            a = node('li', m, lev)
            b = node('m1', m, lev)
            r = ('mcon', m, lev)
            res_shapes[r] = [('m1', rect(X(m), LEV[lev], 0.115, 0.145))]
            adj[a].append((b, r, 4.0))
            adj[b].append((a, r, 4.0))
        for t in M2_TRACKS:
            a = node('m1', m, t)
            b = node('m2', m, t)
            r = ('via1', m, t)
            res_shapes[r] = [('m1', rect(X(m), LEV[t], 0.13, 0.16)), ('m2', rect(X(m), LEV[t], 0.16, 0.13))]
            adj[a].append((b, r, 5.0))
            adj[b].append((a, r, 5.0))
    # supply drops: contact node at ncon/pcon to strip
    for m in range(mlo, mhi + 1):
        if not beside('n', m):
            r = ('drop', m, 'bot')
            res_shapes[r] = [('li', (X(m) - 0.085, -0.085, X(m) + 0.085, LEV['ncon']))]
            adj[('rail', 'VGND')].append((node('li', m, 'ncon'), r, 0.5))
            adj[node('li', m, 'ncon')].append((('rail', 'VGND'), r, 0.5))
        if not beside('p', m):
            r = ('drop', m, 'top')
            res_shapes[r] = [('li', (X(m) - 0.085, LEV['pcon'], X(m) + 0.085, 3.485))]
            adj[('rail', 'VPWR')].append((node('li', m, 'pcon'), r, 0.5))
            adj[node('li', m, 'pcon')].append((('rail', 'VPWR'), r, 0.5))
    lines = opts['lines'].values()
    for m in range(1, M):
        if any(abs(m - l) < 2 for l in lines):
            continue
        pads = [('m1', rect(X(m), 0.0, 0.16, 0.13)), ('m1', rect(X(m), 3.40, 0.16, 0.13))]
        r = ('sdrop', m, 'bot')
        res_shapes[r] = [('m1', (X(m) - 0.07, 0.0, X(m) + 0.07, LEV['ncon'])), pads[0]]
        adj[('rail', 'VGND')].append((node('m1', m, 'ncon'), r, 1.0))
        r = ('sdrop', m, 'top')
        res_shapes[r] = [('m1', (X(m) - 0.07, LEV['pcon'], X(m) + 0.07, 3.40)), pads[1]]
        adj[('rail', 'VPWR')].append((node('m1', m, 'pcon'), r, 1.0))
    return res_shapes, adj


def pad_resource(cell, c, lev, row, res_shapes, m=None):
    """gate contact pad for gate column c at half column m (default 2c+1) on level lev"""
    if m is None:
        m = 2 * c + 1
    r = ('pad', m, lev, row, c)
    if r in res_shapes:
        return r
    x, y = X(m), LEV[lev]
    gx = X(2 * c + 1)
    shapes = [('li', rect(x, y, 0.165, 0.085)),
              ('poly', (min(x - 0.165, gx - 0.075), y - 0.135, max(x + 0.165, gx + 0.075), y + 0.135))]
    x = gx
    # stem from the row's poly to the pad
    if row == 'n':
        shapes.append(('poly', (x - 0.075, 0.865, x + 0.075, y)))
    elif row == 'p':
        shapes.append(('poly', (x - 0.075, y, x + 0.075, 2.535)))
    res_shapes[r] = shapes
    return r


class Router:
    def __init__(self, cell, opts):
        self.cell = cell
        self.opts = opts
        self.res_shapes, self.adj = build_graph(cell, opts)
        self.fixed = {}       # resource -> net (pre-owned)
        self.terms = defaultdict(list)  # net -> list of groups; group = list of (node, [extra resources])
        self.setup()
        self.compute_conflicts()

    def own(self, r, net):
        self.fixed[r] = net

    def setup(self):
        cell = self.cell
        rs = self.res_shapes
        S, M = cell.S, cell.M
        # control lines
        for net, m in self.opts['lines'].items():
            r = ('line', m)
            rs[r] = [('m1', (X(m) - 0.115, 0.27, X(m) + 0.115, 3.13))]
            self.own(r, net)
            for lev in M1_LEVELS:
                n = ('n', 'm1', m, lev)
                if n in rs:
                    self.own(n, net)
        # stitches
        for m in self.opts.get('stitches', []):
            for y, net in ((0.0, 'VGND'), (3.40, 'VPWR')):
                r = ('stitch', m, y)
                rs[r] = [('m1', rect(X(m), y, 0.16, 0.13))]
                self.own(r, net)
        # data tracks
        for net, t in (('D', 't3'), ('Q', 't5')):
            lo, hi = 1, M - 1
            if self.opts.get('dspan'):
                if net == 'D':
                    hi = self.opts['dacc']
                else:
                    lo = self.opts['qacc']
            for m in range(lo, hi + 1):
                self.own(('n', 'm2', m, t), net)
            for m in range(lo, hi):
                self.own(('e', 'm2', m, t, 'm2', m + 1, t), net)
        # keep-outs
        for net, acc, tracks in (('D', self.opts['dacc'], ('t2', 't4')), ('Q', self.opts['qacc'], ('t4', 't6'))):
            for t in tracks:
                for m in range(1, M):
                    if abs(X(m) - X(acc)) <= 0.65 + 0.16 + 1e-9:
                        self.own(('n', 'm2', m, t), 'KEEPOUT')
        # poly fixed
        for net, c, row, rc in cell.poly_fixed():
            r = ('poly', c, row)
            rs[r] = [('poly', rc)]
            self.own(r, net)
        # contacts
        for (row, k), net in cell.contacts.items():
            m = 2 * k
            lev = 'ncon' if row == 'n' else 'pcon'
            r = ('cont', row, k)
            rs[r] = [('li', rect(X(m), LEV[lev], 0.085, 0.165))]
            self.own(r, net)
            node = ('n', 'li', m, lev)
            self.terms[net].append([(node, [])])
        # gate pads; neighbouring gates of one net share a pad through a poly bar
        # a placement may name the contact levels a column's gate can use
        names = {'pc.n': 't3', 'pc.g': 'pcg', 'pc.p': 't6'}
        allowed = {int(c): {names[level] for level in levels} for c, levels in self.opts.get('pads', {}).items()}

        def levels(c, choices):
            return tuple(level for level in choices if c not in allowed or level in allowed[c])

        groups = []
        for c in range(1, S - 1):
            nn = cell.ginfo.get(('n', c))
            pp = cell.ginfo.get(('p', c))
            if nn and pp and nn[0] == pp[0]:
                groups.append((c, 'both', nn[0], levels(c, ('t3', 'pcg', 't6'))))
                continue
            if nn:
                groups.append((c, 'n', nn[0], levels(c, ('t3', 'pcg'))))
            if pp:
                groups.append((c, 'p', pp[0], levels(c, ('pcg', 't6'))))
        merged = set()
        if self.opts.get('bars', True):
            for a in groups:
                for b in groups:
                    if b[0] == a[0] + 1 and a[2] == b[2] \
                            and a[1] == b[1] and a not in merged and b not in merged:
                        levels = [l for l in a[3] if l in b[3]]
                        opts = []
                        for lev in levels:
                            bar = ('bar', a[0], lev, a[1])
                            y = LEV[lev]
                            x1, x2 = X(2 * a[0] + 1) - 0.075, X(2 * b[0] + 1) + 0.075
                            self.res_shapes[bar] = [('poly', (x1, y - 0.135, x2, y + 0.135))]
                            for c, m in ((a[0], 2 * a[0] + 1), (a[0], 2 * a[0] + 2), (b[0], 2 * b[0] + 1)):
                                r = pad_resource(self.cell, c, lev, a[1], self.res_shapes, m)
                                opts.append((('n', 'li', m, lev), [r, bar]))
                        self.terms[a[2]].append(opts)
                        merged.add(a); merged.add(b)
        for g in groups:
            if g in merged:
                continue
            c, row, net, levels = g
            self.terms[net].append(self.pad_group(c, [(row, l) for l in levels]))
        cell.nets = set(self.terms)

    def pad_group(self, c, options):
        group = []
        for row, lev in options:
            ms = [2 * c + 1]
            if self.opts.get('offsets', True):
                ms += [2 * c, 2 * c + 2]
            for m in ms:
                r = pad_resource(self.cell, c, lev, row, self.res_shapes, m)
                group.append((('n', 'li', m, lev), [r]))
        return group

    def compute_conflicts(self):
        # spatial bins per layer
        bins = defaultdict(list)
        B = 0.5
        for r, shapes in self.res_shapes.items():
            for layer, rc in shapes:
                for bx in range(int(rc[0] // B) - 1, int(rc[2] // B) + 2):
                    for by in range(int(rc[1] // B) - 1, int(rc[3] // B) + 2):
                        bins[(layer, bx, by)].append((r, rc))
        conf = defaultdict(set)
        for key, items in bins.items():
            layer = key[0]
            s = SPACE[layer]
            for i in range(len(items)):
                ri, ai = items[i]
                for j in range(i + 1, len(items)):
                    rj, aj = items[j]
                    if ri == rj:
                        continue
                    if conflict(ai, aj, s):
                        conf[ri].add(rj)
                        conf[rj].add(ri)
        self.conf = conf
        self.fixedconf = defaultdict(set)
        for r, net in self.fixed.items():
            for q in conf.get(r, ()):
                self.fixedconf[q].add(net)
        # cell edge: li/poly shapes must keep half spacing from side edges
        W = self.cell.S * 0.46
        self.edgebad = set()
        for r, shapes in self.res_shapes.items():
            if r in self.fixed:
                continue
            for layer, rc in shapes:
                s = SPACE[layer] / 2
                if layer in ('li', 'poly', 'm1') and (rc[0] < s - 1e-9 or rc[2] > W - s + 1e-9):
                    self.edgebad.add(r)

    def route(self, iters=60, seed=1, verbose=False):
        import random
        rnd = random.Random(seed)
        nets = sorted(self.terms)
        self.occ = defaultdict(Counter)  # resource -> Counter(net -> n)
        hist = defaultdict(float)
        # fixed resources occupy
        for r, net in self.fixed.items():
            self.add_occ(r, net)
        routes = {}
        pres = 0.5
        best = None
        for it in range(iters):
            order = nets[:]
            rnd.shuffle(order)
            for net in order:
                if net in routes:
                    for r in routes[net]:
                        self.del_occ(r, net)
                routes[net] = self.route_net(net, hist, pres)
                for r in routes[net]:
                    self.add_occ(r, net)
            bad = self.conflicts(routes)
            if verbose:
                print('iter', it, 'conflicts', len(bad), file=sys.stderr)
            if best is None or len(bad) < best[0]:
                best = (len(bad), {k: list(v) for k, v in routes.items()}, bad)
            if not bad:
                break
            for r in bad:
                hist[r] += self.opts.get('hfac', 0.3)
            pres = min(pres * self.opts.get('pgrow', 1.3), 1e4)
        self.hist = hist
        if best[0]:
            best = self.repair(best, rnd)
        return best

    def owners(self, routes):
        owner = defaultdict(set)
        for net, rs in routes.items():
            for r in rs:
                owner[r].add(net)
        return owner

    def repair(self, best, rnd, rounds=20):
        """Reroute the nets left in conflict one at a time, each kept off every
        other net, and keep a change only when the conflicts drop."""
        routes = {k: list(v) for k, v in best[1].items()}
        count, bad = best[0], best[2]
        for _ in range(rounds):
            if not count:
                break
            owner = self.owners(routes)
            nets = sorted({n for r in bad for n in owner.get(r, ())})
            rnd.shuffle(nets)
            groups = [(net,) for net in nets] + [pair for pair in itertools.permutations(nets, 2)]
            improved = False
            for group in groups:
                self.occ = defaultdict(Counter)
                for r, n in self.fixed.items():
                    self.add_occ(r, n)
                for n, rs in routes.items():
                    if n not in group:
                        for r in rs:
                            self.add_occ(r, n)
                trial = {n: rs for n, rs in routes.items() if n not in group}
                for net in group:
                    trial[net] = list(self.route_net(net, defaultdict(float), 1e6))
                    for r in trial[net]:
                        self.add_occ(r, net)
                trial_bad = self.conflicts(trial)
                if len(trial_bad) < count:
                    routes, count, bad, improved = trial, len(trial_bad), trial_bad, True
                    if not count:
                        break
            if not improved:
                break
        return (count, routes, bad)

    def add_occ(self, r, net):
        self.occ[r][net] += 1
        for q in self.conf.get(r, ()):
            self.occ[q][net] += 1

    def del_occ(self, r, net):
        c = self.occ[r]
        c[net] -= 1
        if c[net] <= 0:
            del c[net]
        for q in self.conf.get(r, ()):
            c = self.occ[q]
            c[net] -= 1
            if c[net] <= 0:
                del c[net]

    def rcost(self, r, net, hist, pres):
        if r in self.edgebad:
            return 1e6
        f = self.fixed.get(r)
        if f is not None and f != net:
            return 1e6
        fc = self.fixedconf.get(r)
        if fc and (len(fc) > 1 or net not in fc):
            return 1e6
        occ = self.occ.get(r)
        n = 0
        if occ:
            for other, cnt in occ.items():
                if other != net:
                    n += 1
        return (hist[r], n)

    def route_net(self, net, hist, pres):
        terms = self.terms[net]
        used = set()
        tree = set()
        # seed: pre-owned resources of this net that are nodes
        for r, n in self.fixed.items():
            if n == net and r[0] == 'n':
                tree.add(r)
        if net == 'VGND':
            tree.add(('rail', 'VGND'))
        if net == 'VPWR':
            tree.add(('rail', 'VPWR'))
        pending = list(range(len(terms)))
        if not tree:
            g = terms[0]
            # pick the cheapest option of the first group
            def oc(o):
                t = 0.0
                for r in o[1] + [o[0]]:
                    rc = self.rcost(r, net, hist, pres)
                    t += 1e6 if rc == 1e6 else (1 + rc[0]) * (1 + pres * rc[1])
                return t
            best = min(g, key=oc)
            tree.add(best[0])
            used.update(best[1])
            used.add(best[0])
            pending.remove(0)
        # connect fixed single-option groups already in tree
        while pending:
            targets = {}
            for gi in pending:
                for node, extra in terms[gi]:
                    c = 0.0
                    for r in extra:
                        rc = self.rcost(r, net, hist, pres)
                        c += 1e6 if rc == 1e6 else (1 + rc[0]) * (1 + pres * rc[1])
                    if node in tree:
                        targets.setdefault(node, []).append((gi, extra, c))
                    else:
                        targets.setdefault(node, []).append((gi, extra, c))
            # Dijkstra from tree
            dist = {}
            prev = {}
            heap = []
            cnt = itertools.count()
            for n in tree:
                dist[n] = 0.0
                heapq.heappush(heap, (0.0, next(cnt), n))
            found = None
            while heap:
                d, _, u = heapq.heappop(heap)
                if d > dist.get(u, 1e18):
                    continue
                if u in targets:
                    # finishing cost
                    gi, extra, c = min(targets[u], key=lambda t: t[2])
                    total = d + c
                    if found is None or total < found[0]:
                        found = (total, u, gi, extra)
                if found is not None and d > found[0]:
                    break
                for v, e, base in self.adj.get(u, ()):
                    if v[0] == 'rail' and v[1] != net:
                        continue
                    if v in tree:
                        nd = d
                    else:
                        ce = self.rcost(e, net, hist, pres)
                        cv = self.rcost(v, net, hist, pres)
                        if ce == 1e6 or cv == 1e6:
                            continue
                        nd = d + (base * self.opts.get('weights', {}).get(net, 1.0) + ce[0] + cv[0]) * (1 + pres * (ce[1] + cv[1]))
                    if nd < dist.get(v, 1e18):
                        dist[v] = nd
                        prev[v] = (u, e)
                        heapq.heappush(heap, (nd, next(cnt), v))
                # rails: terminals may reach the strip from their contact
            if found is None:
                raise RuntimeError('no path for %s' % net)
            total, u, gi, extra = found
            # walk back
            x = u
            while x not in tree:
                p, e = prev[x]
                used.add(e)
                used.add(x)
                tree.add(x)
                x = p
            tree.add(u)
            used.add(u)
            used.update(extra)
            # every group with an option on u is served there, with that option's pad
            for g in list(pending):
                for n, more in terms[g]:
                    if n == u:
                        used.update(more)
                        pending.remove(g)
                        break
        # supply contacts drop to the strip directly
        if net in ('VGND', 'VPWR'):
            pass
        return used

    def selfbad(self, routes):
        """same-net shapes closer than spacing whose gap no single same-net shape fills"""
        bad = set()
        for net, rs in routes.items():
            used = set(rs) | {q for q, n in self.fixed.items() if n == net}
            shapes = defaultdict(list)
            for r in used:
                for layer, rc in self.res_shapes.get(r, ()):
                    shapes[layer].append((r, rc))
            for r in rs:
                for q in self.conf.get(r, ()):
                    if q not in used or q == r:
                        continue
                    if r[0] in ('mcon', 'via1') and q[0] in ('mcon', 'via1') and r[1] == q[1]:
                        ok_m1 = True
                    else:
                        ok_m1 = False
                    for la, a in self.res_shapes[r]:
                        for lb, b in self.res_shapes[q]:
                            if la != lb or la == 'poly':
                                continue
                            if la == 'm1' and ok_m1:
                                continue
                            dx = max(a[0] - b[2], b[0] - a[2])
                            dy = max(a[1] - b[3], b[1] - a[3])
                            if dx <= 1e-9 and dy <= 1e-9:
                                continue
                            if not conflict(a, b, SPACE[la]):
                                continue
                            if dx > 0:
                                gx = (min(a[2], b[2]), max(a[0], b[0]))
                            else:
                                gx = (max(a[0], b[0]), min(a[2], b[2]))
                            if dy > 0:
                                gy = (min(a[3], b[3]), max(a[1], b[1]))
                            else:
                                gy = (max(a[1], b[1]), min(a[3], b[3]))
                            covered = any(c[0] <= gx[0] + 1e-9 and c[2] >= gx[1] - 1e-9 and c[1] <= gy[0] + 1e-9 and c[3] >= gy[1] - 1e-9
                                          for u, c in shapes[la] if u not in (r, q))
                            if not covered:
                                bad.add(r)
                                bad.add(q)
        return bad

    def conflicts(self, routes):
        bad0 = self.selfbad(routes)
        owner = defaultdict(set)
        for r, net in self.fixed.items():
            owner[r].add(net)
        for net, rs in routes.items():
            for r in rs:
                owner[r].add(net)
        bad = set()
        for r, nets in owner.items():
            if len(nets) > 1:
                bad.add(r)
            for q in self.conf.get(r, ()):
                if q in owner and (owner[q] - nets or nets - owner[q]):
                    # different nets on conflicting resources
                    for a in nets:
                        for b in owner[q]:
                            if a != b and 'KEEPOUT' not in (a,):
                                bad.add(r)
                                bad.add(q)
        return bad | bad0


LN = {'t2': 't2', 't3': 't3', 't4': 't4', 'pcg': 'pc.g', 't5': 't5', 't6': 't6', 't7': 't7', 't8': 't8',
      'ncon': 'ncon', 'pcon': 'pcon'}
PADL = {'t3': 'pc.n', 'pcg': 'pc.g', 't6': 'pc.p'}

def merge_runs(segs):
    """segs: set of (a, b) integer intervals along one line; returns merged runs"""
    out = []
    for a, b in sorted(segs):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return out

def emit(spec, opts, routes, name, source):
    cell = Cell(spec)
    S = cell.S
    L = ['# %s: generated by tech/route.py from %s (seed %d); edit that file and regenerate' % (name, source, opts['seed'])]
    L.append('cell %s -sites %d -control yes' % (name, S))
    L.append('row n0 -w 0.42')
    L.append('row p0 -w 0.42')
    L.append('')
    for row, toks in (('n', spec['n']), ('p', spec['p'])):
        k0 = toks[0]; seq = toks[1:]
        rname = row + '0'
        L.append('# %s row' % rname)
        for i in range(1, len(seq), 2):
            c = k0 + (i - 1) // 2
            left, right = seq[i - 1], seq[i + 1]
            parts = seq[i].split(':')
            if len(parts) > 2:
                L.append('dummy  %s %s %d -g %s -left %s -right %s' % (parts[1], rname, c, parts[0], left, right))
            else:
                L.append('device %s %s %d -g %s -s %s -d %s' % (parts[1], rname, c, parts[0], left, right))
        L.append('')
    # nocontact
    for row, toks in (('n', spec['n']), ('p', spec['p'])):
        k0 = toks[0]; seq = toks[1:]
        for i in range(0, len(seq), 2):
            k = k0 + i // 2
            if (row, k) not in cell.contacts:
                L.append('nocontact %s0 %d' % (row, k))
    L.append('')
    items = {'pc': [], 'li1v': {}, 'li1h': {}, 'm1v': {}, 'm1h': {}, 'm2h': {}, 'via': [], 'stitch': set()}
    for net in sorted(routes):
        for q in sorted(routes[net], key=str):
            if q[0] == 'pad':
                _, m, lev, row, c = q
                items['pc'].append('pc %d %s %s -gate %d' % (m, PADL[lev], net, c))
            elif q[0] == 'e':
                _, layer, m1, l1, _, m2, l2 = q
                if m1 == m2:
                    key = ('%sv' % ('li1' if layer == 'li' else 'm1'), m1, net)
                    items[key[0]].setdefault((m1, net), set()).add((l1, l2))
                else:
                    kind = {'li': 'li1h', 'm1': 'm1h', 'm2': 'm2h'}[layer]
                    items[kind].setdefault((l1[1:] if l1[0] == 't' else l1, net), set()).add((min(m1, m2), max(m1, m2)))
            elif q[0] == 'drop':
                _, m, side = q
                lv = ('bottom', 'ncon') if side == 'bot' else ('pcon', 'top')
                items['li1v'].setdefault((m, net), set()).add(lv)
            elif q[0] == 'sdrop':
                _, m, side = q
                lv = ('bottom', 'ncon') if side == 'bot' else ('pcon', 'top')
                items['m1v'].setdefault((m, net), set()).add(lv)
                items['stitch'].add(m)
            elif q[0] == 'bar':
                _, c, lev, row = q
                items['pc'].append('bar %s %d %d %s' % (PADL[lev], c, c + 1, net))
            elif q[0] == 'mcon':
                items['via'].append('via mcon %d %s %s' % (q[1], LN[q[2]], net))
            elif q[0] == 'via1':
                items['via'].append('via via1 %d %s %s' % (q[1], LN[q[2]], net))
    L.append('# gate contacts')
    L += sorted(set(items['pc']))
    L.append('')
    order = ['bottom', 'ncon', 't2', 't3', 't4', 'pcg', 't5', 't6', 't7', 't8', 'pcon', 'top']
    for kind in ('li1v', 'm1v'):
        L.append('# %s vertical' % kind[:-1])
        for (m, net), segs in sorted(items[kind].items()):
            iv = set((order.index(a), order.index(b)) for a, b in segs)
            iv = set((min(a, b), max(a, b)) for a, b in iv)
            for a, b in merge_runs(iv):
                la, lb = order[a], order[b]
                L.append('wire %s.%d %s %s %s' % (kind, m, LN.get(la, la), LN.get(lb, lb), net))
        L.append('')
    for kind in ('li1h', 'm1h', 'm2h'):
        L.append('# %s horizontal' % kind[:-1])
        for (j, net), segs in sorted(items[kind].items()):
            if kind == 'm2h' and (net, j) in (('D', '3'), ('Q', '5')):
                continue
            for a, b in merge_runs(segs):
                L.append('wire %s.%s %d %d %s' % (kind, j, a, b, net))
        L.append('')
    # stacked pads of one net on a half column: fill the met1 between them
    LV = {'ncon': 0.525, 't2': 0.68, 't3': 1.02, 't4': 1.36, 'pcg': 1.53, 't5': 1.70, 't6': 2.04, 't7': 2.38, 't8': 2.72, 'pcon': 2.875}
    pads = {}
    for v in items['via']:
        w = v.split()
        lev = {v2: k2 for k2, v2 in LN.items()}[w[3]]
        pads.setdefault((int(w[2]), w[4]), []).append(lev)
    straps = []
    for (m, net), levs in sorted(pads.items()):
        levs = sorted(set(levs), key=lambda l: LV[l])
        for a, b in zip(levs, levs[1:]):
            if LV[b] - LV[a] <= 0.52:
                straps.append('strap m1 %d %d %s %s %s' % (m, m, LN[a], LN[b], net))
    if straps:
        L.append('# met1 joining stacked pads')
        L += straps
        L.append('')
    L.append('# vias')
    L += sorted(set(items['via']))
    L.append('')
    # pins
    L.append('# pins')
    gates = {cell.ginfo[key][0] for key in cell.ginfo}
    for net, m in sorted(opts['lines'].items(), key=lambda item: item[1]):
        if net in gates:
            L.append('pin %s %d %d -dir input' % (net, m, m))
    for net, t, acc, d in (('D', 't3', opts['dacc'], 'input'), ('Q', 't5', opts['qacc'], 'output')):
        ms = [q[1] for q in routes[net] if q[0] == 'via1' and q[2] == t] + [acc]
        ms += [q[2] for q in routes[net] if q[0] == 'e' and q[1] == 'm2' and q[3] == t] + [q[5] for q in routes[net] if q[0] == 'e' and q[1] == 'm2' and q[3] == t]
        lo, hi = (1, max(ms)) if net == 'D' else (min(ms), 2 * S - 1)
        L.append('pin %s %d %d -dir %s -track m2h.%s -access %d' % (net, lo, hi, d, t[1:], acc))
    L.append('')
    st = set(opts.get('stitches', [])) | items['stitch']
    for m in sorted(st):
        L.append('stitch %d' % m)
    return '\n'.join(L) + '\n'


def main(argv):
    if os.environ.get('PYTHONHASHSEED') != '0':
        # set iteration order decides ties, so it is fixed for every run
        os.environ['PYTHONHASHSEED'] = '0'
        os.execv(sys.executable, [sys.executable] + argv)
    if len(argv) != 2:
        sys.stderr.write('usage: tech/route.py PLACEMENT.json > TABLE.tcl\n')
        return 2
    path = argv[1]
    try:
        with open(path) as handle:
            spec = json.load(handle)
        for key in ('name', 'sites', 'n', 'p', 'lines', 'dacc', 'qacc', 'seed', 'iterations'):
            if key not in spec:
                raise ValueError('no "%s"' % key)
    except (OSError, ValueError, KeyError) as error:
        sys.stderr.write('route.py: %s: %s\n' % (path, error))
        return 2
    sites = spec['sites']
    opts = {'lines': spec['lines'], 'stitches': [1, 2 * sites - 1], 'dacc': spec['dacc'], 'qacc': spec['qacc'],
            'dspan': True, 'hfac': spec.get('hfac', 0.3), 'pgrow': spec.get('pgrow', 1.3),
            'weights': spec.get('weights', {}), 'pads': spec.get('pads', {}), 'seed': spec['seed'],
            'notch_free': spec.get('notch_free', False)}
    try:
        router = Router(Cell(spec), opts)
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        sys.stderr.write('route.py: %s: the placement cannot be read: %r\n' % (path, error))
        return 2
    best = router.route(iters=spec['iterations'], seed=spec['seed'])
    if best[0]:
        sys.stderr.write('route.py: %s: %d conflicts left after %d iterations\n' % (path, best[0], spec['iterations']))
        for item in sorted(map(str, best[2]))[:20]:
            sys.stderr.write('  %s\n' % item)
        return 1
    sys.stdout.write(emit(spec, opts, best[1], spec['name'], path))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
