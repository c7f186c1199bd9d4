# ============================================================================
# resistor_network.py     effective resistance of a resistor network
# ============================================================================
from __future__ import annotations

import math
from collections import defaultdict
from collections.abc import Iterable, Mapping

import numpy as np

GROUND = "\0ground"
SHORTED = "\0shorted"


class NetworkError(ValueError):
    """A resistor network, or a pair of terminal groups, that cannot be solved."""


class Network:
    """Resistors between named nodes, solved by nodal analysis.

    A group of terminals is shorted into one node before the solve, so the
    resistance between two groups is that of the wiring alone.
    """

    def __init__(self, resistors: Iterable[tuple[str, str, float]]):
        self.resistors: list[tuple[str, str, float]] = []
        self.neighbours: dict[str, set[str]] = defaultdict(set)
        for first, second, ohms in resistors:
            if not (isinstance(ohms, (int, float)) and math.isfinite(ohms) and ohms > 0):
                raise NetworkError(f"resistor {first} to {second} has the value {ohms!r}")
            if first == second:
                continue
            self.resistors.append((first, second, float(ohms)))
            self.neighbours[first].add(second)
            self.neighbours[second].add(first)

    def __contains__(self, node: str) -> bool:
        return node in self.neighbours

    # ------------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------------
    def solve(self, injections: Mapping[str, float], ground: Iterable[str],
              shorted: Iterable[str] = ()) -> dict[str, float]:
        """Potential of every node joined to the ground group.

        The ground group sits at zero and takes back all that is injected.
        Nodes in `shorted` are tied together into one node.
        """
        ground = set(ground)
        shorted = set(shorted)
        if not ground:
            raise NetworkError("the return group is empty")
        if not injections:
            raise NetworkError("nothing is injected")
        for node in set(injections) | ground | shorted:
            if node not in self:
                raise NetworkError(f"node {node} has no resistor")
        if ground & shorted or ground & set(injections):
            raise NetworkError(f"{sorted(ground & (shorted | set(injections)))[0]} is on both sides")

        def key(node: str) -> str:
            return GROUND if node in ground else SHORTED if node in shorted else node

        reached = self._reach(ground, (ground, shorted))
        missing = sorted((set(injections) | shorted) - reached)
        if missing:
            raise NetworkError(f"no resistor path joins {missing[0]} to the return group")
        index: dict[str, int] = {}
        for node in sorted(reached):
            if key(node) != GROUND:
                index.setdefault(key(node), len(index))

        conductance = np.zeros((len(index), len(index)))
        for first, second, ohms in self.resistors:
            if first not in reached:
                continue
            a, b = key(first), key(second)
            if a == b:
                continue
            g = 1.0 / ohms
            for near, far in ((a, b), (b, a)):
                if near != GROUND:
                    conductance[index[near], index[near]] += g
                    if far != GROUND:
                        conductance[index[near], index[far]] -= g
        current = np.zeros(len(index))
        for node, amps in injections.items():
            current[index[key(node)]] += amps
        try:
            potential = np.linalg.solve(conductance, current)
        except np.linalg.LinAlgError as error:
            raise NetworkError(f"the network cannot be solved: {error}") from None
        return {node: 0.0 if key(node) == GROUND else float(potential[index[key(node)]])
                for node in reached}

    def _reach(self, start: set[str], groups: tuple[set[str], ...]) -> set[str]:
        """Nodes joined to the start, with each group taken as one node."""
        seen: set[str] = set()
        stack = list(start)
        while stack:
            node = stack.pop()
            if node in seen:
                continue
            seen.add(node)
            stack.extend(self.neighbours[node] - seen)
            for group in groups:
                if node in group:
                    stack.extend(group - seen)
        return seen

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    def resistance(self, group_a: Iterable[str], group_b: Iterable[str]) -> float:
        """Resistance between two groups of terminals, each group shorted."""
        group_a = sorted(set(group_a))
        if not group_a:
            raise NetworkError("the first group is empty")
        potential = self.solve({group_a[0]: 1.0}, group_b, shorted=group_a)
        return potential[group_a[0]]

    def weighted_resistance(self, weights: Mapping[str, float], ground: Iterable[str]) -> float:
        """Series resistance that the whole current sees when it enters the
        nodes in proportion to their weights and leaves by the ground group.

        It is the power dissipated over the square of the total current, so
        a current spread along a line counts each share by the wire it uses.
        """
        total = sum(weights.values())
        if not (math.isfinite(total) and total > 0) or min(weights.values()) < 0:
            raise NetworkError("the weights must be finite, not negative, and not all zero")
        shares = {node: weight / total for node, weight in weights.items() if weight > 0}
        potential = self.solve(shares, ground)
        return sum(share * potential[node] for node, share in shares.items())

    def currents(self, potential: Mapping[str, float]) -> list[tuple[str, str, float]]:
        """Current from the first node to the second through each resistor that was solved."""
        return [(first, second, (potential[first] - potential[second]) / ohms)
                for first, second, ohms in self.resistors if first in potential]
