"""Rectangles on a compressed grid"""

import numpy as np
from scipy import ndimage


class Raster:
    """Union of rectangles on the grid of their own edges. Cell (j, i)
    spans xs[i] to xs[i + 1] and ys[j] to ys[j + 1]."""

    def __init__(self, rects, xs=None, ys=None):
        rects = np.asarray(rects, dtype=np.int64).reshape(-1, 4)
        if xs is None:
            xs = np.unique(np.concatenate([rects[:, 0], rects[:, 2]]))
            ys = np.unique(np.concatenate([rects[:, 1], rects[:, 3]]))
        self.xs = np.asarray(xs, dtype=np.int64)
        self.ys = np.asarray(ys, dtype=np.int64)
        shape = (max(len(self.ys) - 1, 0), max(len(self.xs) - 1, 0))
        counts = np.zeros((shape[0] + 1, shape[1] + 1), dtype=np.int32)
        if len(rects) and shape[0] and shape[1]:
            i1 = np.searchsorted(self.xs, rects[:, 0])
            i2 = np.searchsorted(self.xs, rects[:, 2])
            j1 = np.searchsorted(self.ys, rects[:, 1])
            j2 = np.searchsorted(self.ys, rects[:, 3])
            np.add.at(counts, (j1, i1), 1)
            np.add.at(counts, (j1, i2), -1)
            np.add.at(counts, (j2, i1), -1)
            np.add.at(counts, (j2, i2), 1)
        self.cells = counts.cumsum(0).cumsum(1)[:shape[0], :shape[1]] > 0
        self.dx = np.diff(self.xs)
        self.dy = np.diff(self.ys)
        self.labels = None
        self.count = 0

    def cell_areas(self):
        return np.outer(self.dy, self.dx)

    def area(self):
        return int((self.cell_areas() * self.cells).sum())

    def label(self):
        """Number the pieces that touch along an edge, from 1"""
        if self.labels is None:
            self.labels, self.count = ndimage.label(self.cells)
        return self.labels, self.count

    def piece_areas(self):
        labels, count = self.label()
        return np.bincount(labels.ravel(), weights=self.cell_areas().ravel(), minlength=count + 1)

    def piece_perimeters(self):
        """Give each piece's outline length, holes included"""
        labels, count = self.label()
        padded = np.pad(labels, 1)
        perimeter = np.zeros(count + 1)
        across = padded[1:-1, :-1] != padded[1:-1, 1:]
        heights = np.broadcast_to(self.dy[:, None], across.shape)
        for side in (padded[1:-1, :-1], padded[1:-1, 1:]):
            np.add.at(perimeter, side[across], heights[across])
        across = padded[:-1, 1:-1] != padded[1:, 1:-1]
        widths = np.broadcast_to(self.dx[None, :], across.shape)
        for side in (padded[:-1, 1:-1], padded[1:, 1:-1]):
            np.add.at(perimeter, side[across], widths[across])
        perimeter[0] = 0
        return perimeter

    def locate(self, x, y):
        """Give the piece under each point, 0 where there is none"""
        labels, _ = self.label()
        x = np.atleast_1d(np.asarray(x, dtype=float))
        y = np.atleast_1d(np.asarray(y, dtype=float))
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        inside = (i >= 0) & (i < labels.shape[1]) & (j >= 0) & (j < labels.shape[0])
        found = np.zeros(len(x), dtype=np.int64)
        found[inside] = labels[j[inside], i[inside]]
        return found

    def rects(self):
        """Give the covered cells as rectangles, runs in a row merged upwards"""
        result = []
        open_runs = {}
        for j in range(self.cells.shape[0]):
            row = np.concatenate([[False], self.cells[j], [False]])
            edges = np.flatnonzero(row[1:] != row[:-1])
            runs = set(zip(edges[0::2], edges[1::2]))
            for run in list(open_runs):
                if run not in runs:
                    start = open_runs.pop(run)
                    result.append((int(self.xs[run[0]]), int(self.ys[start]), int(self.xs[run[1]]), int(self.ys[j])))
            for run in runs:
                open_runs.setdefault(run, j)
        top = self.cells.shape[0]
        for run, start in open_runs.items():
            result.append((int(self.xs[run[0]]), int(self.ys[start]), int(self.xs[run[1]]), int(self.ys[top])))
        return sorted(result)


def grown(rects, margin):
    rects = np.asarray(rects, dtype=np.int64).reshape(-1, 4)
    return rects + np.array([-margin, -margin, margin, margin])


def complement(box, rects, margin=0, least_area=0):
    """Cover the box except within margin of the rectangles, dropping pieces
    smaller than least_area"""
    x1, y1, x2, y2 = box
    keep_out = grown(rects, margin)
    if len(keep_out):
        keep_out = np.column_stack([np.clip(keep_out[:, 0], x1, x2), np.clip(keep_out[:, 1], y1, y2),
                                    np.clip(keep_out[:, 2], x1, x2), np.clip(keep_out[:, 3], y1, y2)])
        keep_out = keep_out[(keep_out[:, 2] > keep_out[:, 0]) & (keep_out[:, 3] > keep_out[:, 1])]
    xs = np.unique(np.concatenate([[x1, x2], keep_out[:, 0], keep_out[:, 2]]))
    ys = np.unique(np.concatenate([[y1, y2], keep_out[:, 1], keep_out[:, 3]]))
    taken = Raster(keep_out, xs, ys)
    free = Raster(np.zeros((0, 4)), xs, ys)
    free.cells = ~taken.cells
    labels, _ = free.label()
    small = free.piece_areas() < least_area
    small[0] = False
    free.cells &= ~small[labels]
    free.labels = None
    return free
