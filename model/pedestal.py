from model.capacitors import NetlistError, number, parameters

TAPS = ("xfront_pedhi", "xfront_pedlo")


def divider_fraction(elements, high=TAPS[0], low=TAPS[1]):
    """Share of refp - refn between the pedestal taps, from the rppd string between refn and refp."""
    segments = []
    for part in elements:
        if part.model == "rppd":
            values = parameters(part.rest[1:])
            segments.append((part.nodes[0], part.nodes[1], number(values["l"]) / number(values["w"])))
    squares, node, left = {"refn": 0.0}, "refn", list(segments)
    while node != "refp":
        found = [segment for segment in left if node in segment[:2]]
        if len(found) != 1:
            raise NetlistError(f"the pedestal divider is not one string at node {node}")
        left.remove(found[0])
        last = node
        node = found[0][1] if found[0][0] == node else found[0][0]
        squares[node] = squares[last] + found[0][2]
    if high not in squares or low not in squares:
        raise NetlistError(f"the pedestal divider does not run from refn to refp through {high} and {low}")
    return (squares[high] - squares[low]) / squares["refp"]
