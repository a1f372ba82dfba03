"""Cell router on Metal1 and Metal2"""

import heapq

import numpy as np

# Routing grid and the kit's rules that set its spacings (SG13G2 Layout Rules, 5.16, 5.17, 5.19)
STEP = 0.085
M1_HALF, M2_HALF = 0.08, 0.10         # M1.a, Mn.a
PAD_HALF = 0.145                      # Via1 0.19 with 0.05 of metal on every side (V1.c1, Mn.c1)
CUT_HALF = 0.10                       # Magic's via1 box; its cut is 0.19 with a 0.005 border
SPACE = (0.18, 0.21)                  # M1.b, Mn.b
MAX_ROUNDS = 60
GROWTH = 1.3                          # present-congestion factor, per round
HISTORY = 0.5                         # added to a node's cost for each round it stays crowded


class RouteError(RuntimeError):
    pass


def cells(distance):
    """Return the least whole number of grid steps that is at least distance."""
    return int(np.ceil(round(distance / STEP, 6)))


def reach(half_a, half_b, space):
    """Return the stamp radius, in steps, inside which two shapes of these half widths are too close."""
    return cells(half_a + half_b + space) - 1


class Grid:
    """Two routing layers of nodes on STEP, with fixed shapes, costs and the shapes of routed nets."""

    def __init__(self, width, height, m2_rows=None):
        self.nx = int(round(width / STEP)) + 1
        self.ny = int(round(height / STEP)) + 1
        self.shape = (2, self.nx, self.ny)
        # Hard blocks: wire[l] for a wire node, pad[l] for a via pad
        self.block_wire = np.zeros(self.shape, bool)
        self.block_pad = np.zeros(self.shape, bool)
        # Counts of other nets' shapes near each node
        self.near_wire = np.zeros(self.shape, np.int32)
        self.near_pad = np.zeros(self.shape, np.int32)
        self.history = np.zeros(self.shape, np.float64)
        self.fixed = []                     # (layer, net, x0, y0, x1, y1)
        if m2_rows is not None:
            low, high = m2_rows
            self.block_wire[1, :, :low] = self.block_pad[1, :, :low] = True
            self.block_wire[1, :, high + 1:] = self.block_pad[1, :, high + 1:] = True
        self.radius = {
            (0, "wire", "wire"): reach(M1_HALF, M1_HALF, SPACE[0]),
            (0, "wire", "pad"): reach(M1_HALF, PAD_HALF, SPACE[0]),
            (0, "pad", "pad"): reach(PAD_HALF, PAD_HALF, SPACE[0]),
            (1, "wire", "wire"): reach(M2_HALF, M2_HALF, SPACE[1]),
            (1, "wire", "pad"): reach(M2_HALF, PAD_HALF, SPACE[1]),
            (1, "pad", "pad"): reach(PAD_HALF, PAD_HALF, SPACE[1]),
        }

    def node(self, x, y):
        i, j = round(x / STEP), round(y / STEP)
        if abs(i * STEP - x) > 1e-6 or abs(j * STEP - y) > 1e-6:
            raise RouteError(f"point ({x}, {y}) is off the {STEP} um routing grid")
        return i, j

    def keep_out(self, layer, net, x0, y0, x1, y1):
        """Record a fixed shape of net on layer; blocks_for keeps every other net clear of it."""
        self.fixed.append((layer, net, x0, y0, x1, y1))

    def box_block(self, layer, x0, y0, x1, y1, kind):
        """Mark the nodes too close to a fixed rectangle for a shape of this kind."""
        half = (M1_HALF if layer == 0 else M2_HALF) if kind == "wire" else PAD_HALF
        gap = half + SPACE[layer] - 1e-9
        xs = np.arange(self.nx) * STEP
        ys = np.arange(self.ny) * STEP
        dx = np.maximum(np.maximum(x0 - xs, xs - x1), 0)
        dy = np.maximum(np.maximum(y0 - ys, ys - y1), 0)
        too_close = np.maximum(dx[:, None], dy[None, :]) < gap
        return too_close

    def blocks_for(self, net):
        """Return the hard blocks for net: the grid's own plus every other net's fixed shapes."""
        wire = self.block_wire.copy()
        pad = self.block_pad.copy()
        for layer, owner, x0, y0, x1, y1 in self.fixed:
            if owner == net:
                continue
            wire[layer] |= self.box_block(layer, x0, y0, x1, y1, "wire")
            pad[layer] |= self.box_block(layer, x0, y0, x1, y1, "pad")
        return wire, pad

    def stamp(self, route, sign):
        """Add (sign 1) or remove (sign -1) a route's nodes from the near counts."""
        for layer, i, j, kind in route:
            for other in ("wire", "pad"):
                key = (layer, *sorted((kind, other), key=("wire", "pad").index))
                r = self.radius[key]
                target = self.near_wire if other == "wire" else self.near_pad
                target[layer, max(i - r, 0):i + r + 1, max(j - r, 0):j + r + 1] += sign


def astar(grid, blocks, sources, targets, costs, present):
    """Find the cheapest path from any source node to any target node; each node is (layer, i, j)."""
    wire_block, pad_block = blocks
    via_cost, step_cost = costs
    near_wire, near_pad, history = grid.near_wire, grid.near_pad, grid.history
    target_set = set(targets)
    tx = [t[1] for t in targets]
    ty = [t[2] for t in targets]
    x_lo, x_hi, y_lo, y_hi = min(tx), max(tx), min(ty), max(ty)

    def guess(i, j):
        return (max(x_lo - i, 0, i - x_hi) + max(y_lo - j, 0, j - y_hi)) * 1.0

    def node_cost(layer, i, j, kind):
        if kind == "wire":
            if wire_block[layer, i, j]:
                return None
            crowd = near_wire[layer, i, j]
        else:
            if pad_block[layer, i, j]:
                return None
            crowd = near_pad[layer, i, j]
        return (1.0 + history[layer, i, j]) * (1.0 + present * crowd)

    best = {}
    parent = {}
    queue = []
    for source in sources:
        best[source] = 0.0
        parent[source] = None
        heapq.heappush(queue, (guess(source[1], source[2]), 0.0, source))
    nx, ny = grid.nx, grid.ny
    while queue:
        _, spent, here = heapq.heappop(queue)
        if spent > best.get(here, float("inf")):
            continue
        if here in target_set:
            path = []
            while here is not None:
                path.append(here)
                here = parent[here]
            return path[::-1]
        layer, i, j = here
        steps = []
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < nx and 0 <= nj < ny:
                direction = 0 if dj == 0 else 1
                if step_cost[layer][direction] is not None:
                    steps.append(((layer, ni, nj), step_cost[layer][direction], "wire"))
        steps.append(((1 - layer, i, j), via_cost, "pad"))
        for there, base, kind in steps:
            if kind == "pad":
                first = node_cost(layer, i, j, "pad")
                second = node_cost(there[0], i, j, "pad")
                if first is None or second is None:
                    continue
                price = base * (first + second) / 2
            else:
                unit = node_cost(*there, "wire")
                if unit is None:
                    continue
                price = base * unit
            total = spent + price
            if total < best.get(there, float("inf")):
                best[there] = total
                parent[there] = here
                heapq.heappush(queue, (total + guess(there[1], there[2]), total, there))
    return None


def shapes_of(path_nodes):
    """Return (layer, i, j, kind) for every node of a tree of paths: 'pad' where the tree changes layer."""
    kinds = {}
    for path in path_nodes:
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                kinds[(0, a[1], a[2])] = "pad"
                kinds[(1, a[1], a[2])] = "pad"
        for node in path:
            kinds.setdefault(node, "wire")
    return [(layer, i, j, kind) for (layer, i, j), kind in sorted(kinds.items())]


def route(grid, nets, costs=(2.0, ((1.5, 1.0), (1.0, 1.5))), rounds=MAX_ROUNDS, log=None):
    """Route every net by negotiated congestion and return {net: list of paths}.

    nets maps a name to a list of terminals, each a list of (x, y) points on Metal1 of which any may be used.
    """
    order = sorted(nets, key=lambda name: (-len(nets[name]), name))
    terminals = {}
    for name in order:
        terminals[name] = [[(0, *grid.node(x, y)) for x, y in points] for points in nets[name]]
        if len(terminals[name]) < 2:
            raise RouteError(f"net {name} has fewer than two terminals")
    blocks = {name: grid.blocks_for(name) for name in order}
    for name in order:
        for points in terminals[name]:
            if all(blocks[name][0][node] for node in points):
                raise RouteError(f"net {name}: terminal near {grid_point(points[0])} is blocked by a fixed shape")

    routes, trees = {}, {}
    present = 0.5
    for round_number in range(1, rounds + 1):
        for name in order:
            if name in routes:
                grid.stamp(routes[name], -1)
            tree_nodes = list(terminals[name][0])
            paths = []
            remaining = list(terminals[name][1:])
            while remaining:
                # Join the nearest terminal to the tree first
                remaining.sort(key=lambda points: min(abs(p[1] - t[1]) + abs(p[2] - t[2]) for p in points for t in tree_nodes[:200]))
                points = remaining.pop(0)
                path = astar(grid, blocks[name], tree_nodes, points, costs, present)
                if path is None:
                    raise RouteError(f"net {name}: no path to the terminal near {grid_point(points[0])}")
                paths.append(path)
                tree_nodes.extend(path)
            routes[name] = shapes_of(paths)
            trees[name] = paths
            grid.stamp(routes[name], 1)

        # Count the nodes that another net's shapes come too close to
        clashes = 0
        for name in order:
            grid.stamp(routes[name], -1)
            for layer, i, j, kind in routes[name]:
                crowd = grid.near_wire[layer, i, j] if kind == "wire" else grid.near_pad[layer, i, j]
                if crowd:
                    clashes += 1
                    grid.history[layer, i, j] += HISTORY
            grid.stamp(routes[name], 1)
        if log:
            log(f"route: round {round_number}, {clashes} crowded nodes")
        if clashes == 0:
            return trees
        present *= GROWTH
    error = RouteError(f"no clean routing after {rounds} rounds; {clashes} nodes still crowded")
    error.routes = routes
    raise error


def grid_point(node):
    return (round(node[1] * STEP, 3), round(node[2] * STEP, 3))


def rectangles(paths):
    """Return (layer, x0, y0, x1, y1) wires and (x, y) vias of a routed tree."""
    wires, vias = [], set()
    for path in paths:
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                vias.add((a[1], a[2]))
                continue
            half = M1_HALF if a[0] == 0 else M2_HALF
            x0, x1 = sorted((a[1] * STEP, b[1] * STEP))
            y0, y1 = sorted((a[2] * STEP, b[2] * STEP))
            wires.append((a[0], x0 - half, y0 - half, x1 + half, y1 + half))
        if len(path) == 1:
            layer, i, j = path[0]
            half = M1_HALF if layer == 0 else M2_HALF
            wires.append((layer, i * STEP - half, j * STEP - half, i * STEP + half, j * STEP + half))
    return wires, sorted((i * STEP, j * STEP) for i, j in vias)
