from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuits(path):
    """{name: (ports, [element words])} of a SPICE file, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def flat_lane():
    cells = subcircuits(ROOT / "spice" / "kakora_lane.spice")
    ports, front = cells["kakora_front"]
    elements = []
    for words in cells["kakora_lane"][1]:
        if words[-1] == "kakora_front":
            mapping = dict(zip(ports, words[1:-1]))
            elements += [[item[0]] + [mapping.get(node, node) for node in item[1:-1]] + [item[-1]]
                         if item[0].startswith("x") else
                         [item[0]] + [mapping.get(node, node) for node in item[1:3]] + item[3:] for item in front]
        else:
            elements.append(words)
    return sorted(map(tuple, elements))


def model_lane(path):
    """model_lane's elements with each stage input joined to the output before it."""
    ports, elements = subcircuits(path)["model_lane"]
    joined = {"chi_p": "tia_p", "chi_n": "tia_n", "pai_p": "ch_p", "pai_n": "ch_n", "bufi_p": "pa_p", "bufi_n": "pa_n"}
    return sorted(tuple(words[:1] + [joined.get(word, word) for word in words[1:]]) for words in elements)


def test_model_lane_is_the_lane_with_its_stage_inputs_brought_out():
    assert len(flat_lane()) > 30
    assert model_lane(ROOT / "benches" / "model_lane.spice") == flat_lane()


def test_the_comparison_sees_a_lost_wire_load_and_swapped_inputs(tmp_path):
    text = (ROOT / "benches" / "model_lane.spice").read_text()
    for changed in (text.replace("cw_inj inj gnd 40f\n", ""), text.replace("xch chi_p chi_n", "xch chi_n chi_p")):
        assert changed != text
        (tmp_path / "changed.spice").write_text(changed)
        assert model_lane(tmp_path / "changed.spice") != flat_lane()
