"""A union-find (disjoint sets) over hashable items, used wherever shapes, nodes or nets are
joined into connected pieces."""
from __future__ import annotations


class UnionFind:
    def __init__(self, items=()):
        self.parent: dict = {}
        for x in items:
            self.find(x)

    def find(self, x):
        p = self.parent
        p.setdefault(x, x)
        while p[x] != x:
            p[x] = p[p[x]]
            x = p[x]
        return x

    def union(self, a, b) -> None:
        self.parent[self.find(a)] = self.find(b)
