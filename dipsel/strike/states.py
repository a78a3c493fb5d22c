from dataclasses import dataclass

from dipsel.strike.circuit import StrikeError, port, pulls

NS = 1e-9


@dataclass(frozen=True)
class State:
    label: str     # as the table shows it
    values: dict   # storage node -> 0 or 1
    inputs: dict   # port -> 0 or 1 while the state is set


# PULSED LATCH

def polarity(circuit, net, data):
    """1 where net carries the value of the data pin and 0 where it carries the inverse, followed back
    through the static inverters of the circuit."""
    ups = pulls(circuit, "p", port(circuit, "VPWR"))
    downs = pulls(circuit, "n", port(circuit, "VGND"))
    value, seen = 1, []
    while net != data.lower():
        gates = ups.get(net, set()) | downs.get(net, set())
        if net in seen or not ups.get(net) or not downs.get(net) or len(gates) != 1:
            raise StrikeError("%s of %s is neither %s nor the output of an inverter chain from it"
                              % (net, circuit.name, data))
        seen.append(net)
        net, value = gates.pop(), 1 - value
    return value


def latch_states(circuit, rings, data="D", enable="PULSE"):
    """The states that D = 1 and D = 0 leave in a pulsed DICE latch, found from the access nfets that
    PULSE opens between each storage node and a write net, and from the inverters between D and that net."""
    taken = {}
    for ring in rings:
        for node in ring:
            ends = []
            for device in circuit.devices:
                if device.kind != "n" or device.gate != enable.lower():
                    continue
                for near, far in ((device.drain, device.source), (device.source, device.drain)):
                    if near == node.lower():
                        ends.append(far)
            if len(ends) != 1:
                raise StrikeError("storage node %s of %s has %d access nfets gated by %s, not 1"
                                  % (node, circuit.name, len(ends), enable))
            taken[node] = polarity(circuit, ends[0], data)

        for index, node in enumerate(ring):
            following = ring[(index + 1) % len(ring)]
            if taken[node] == taken[following]:
                raise StrikeError("%s and %s of %s are both written with %s of %s, so the ring does not alternate"
                                  % (node, following, circuit.name, "the value" if taken[node] else "the inverse",
                                     data))

    return [State("D=%d" % value, {node: taken[node] if value else 1 - taken[node] for node in taken},
                  {data: value}) for value in (1, 0)]


@dataclass(frozen=True)
class PulsedLatch:
    """Each copy is written with D held at its state while PULSE is high, and struck in the middle of
    the holding phase that follows."""
    data: str = "D"
    enable: str = "PULSE"
    output: str = "Q"
    lead: float = 0.1 * NS
    ramp: float = 0.05 * NS
    write: float = 1.0 * NS    # PULSE high, over twice the 380 ps a DICE latch needs at ss
    hold: float = 2.0 * NS

    @property
    def fall(self):
        return self.lead + 1.5 * self.ramp + self.write

    @property
    def strike(self):
        return self.fall + self.hold / 2

    def shared(self, vdd):
        net = self.enable.lower()
        up = self.lead + self.ramp
        down = up + self.write
        return ["v%s %s 0 pwl(0 0 %g 0 %g %g %g %g %g 0)" % (net, net, self.lead, up, vdd, down, vdd, down + self.ramp)]

    def nets(self, state, name):
        return {self.data: "vpwr" if state.inputs[self.data] else "0", self.enable: self.enable.lower(),
                self.output: "%s_%s" % (self.output.lower(), name)}

    def initial(self, state, name, vdd):
        return []


# HELD NODES

@dataclass(frozen=True)
class HeldNodes:
    """Each copy starts from its state by initial conditions on its storage nodes, with no write."""
    strike: float = 0.1 * NS

    def shared(self, vdd):
        return []

    def nets(self, state, name):
        return {}

    def initial(self, state, name, vdd):
        return [".ic " + " ".join("v(x%s.%s)=%g" % (name, node.lower(), vdd * value)
                                  for node, value in state.values.items())]
