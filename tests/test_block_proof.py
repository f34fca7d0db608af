# Exhaustive proof of the routed library block

import re
import shutil
import time
from pathlib import Path

import pytest

from wamul.block import prove as proof_module
from wamul.block.prove import MODELS, PRODUCT_LOG, Proof, ProofError, print_metrics, prove, read_log
from wamul.model.array import every_pair, products
from wamul.model.metrics import measure

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "block" / "lib" / "6_final.v"
SWAP_PATCH = ROOT / "tests" / "faults" / "ama4_swap_a_b.patch"
PAIRS = [(0, 0), (0, 1), (0, 2), (0, 3)]


def routed():
    assert NETLIST.is_file(), f"{NETLIST} is missing; `make block` makes the routed library block"
    return NETLIST


def pins(text, instance):
    match = re.search(rf"\b{instance} \((.*?)\);", text, re.S)
    assert match, f"no instance {instance}"
    return dict(re.findall(r"\.(\w+)\(([^)]*)\)", match[1]))


def log_text(lines):
    return "".join(line + "\n" for line in lines)


def good_lines(pairs=PAIRS, variant="em4"):
    lines = [f"{a:02x} {b:02x} {product:04x}" for (a, b), product in zip(pairs, products(variant, pairs))]
    return lines + [f"pairs {len(pairs)}"]


# Full proofs

@pytest.mark.parametrize("variant", ["em1", "em4"])
def test_routed_block_matches_model(variant, tmp_path, say):
    netlist = routed()
    start = time.monotonic()
    result = prove(variant, netlist, tmp_path / variant)
    say(f"{variant}: proof of {netlist.name} over {len(result.products)} pairs in {time.monotonic() - start:.1f} s")
    pairs = every_pair()
    assert result.variant == variant
    assert list(result.products) == products(variant, pairs)
    assert result.metrics == measure(pairs, products(variant, pairs))
    print_metrics(result)


def test_swapped_adder_pins_fail_the_proof(tmp_path, say, polled):
    copy = tmp_path / "build" / "block" / "lib" / "6_final.v"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(routed(), copy)

    # apply the planted bug to the copy
    done = polled(["patch", "-p1", "--batch", "--forward", "-i", str(SWAP_PATCH)], cwd=tmp_path)
    say(f"patch: {done.stdout.strip()}")
    assert done.returncode == 0, done.stdout + done.stderr
    before = pins(NETLIST.read_text(), "em4_fa1_1")
    after = pins(copy.read_text(), "em4_fa1_1")
    say(f"em4_fa1_1 A={after['A']} B={after['B']}, was A={before['A']} B={before['B']}")
    assert before["A"] != before["B"]
    assert after == {**before, "A": before["B"], "B": before["A"]}

    # check that the first routed product that differs is the one named
    with pytest.raises(ProofError) as caught:
        prove("em4", copy, tmp_path / "run")
    message = str(caught.value)
    say(f"refused: {message}")
    found = re.search(r"em4: the routed product of a=(\d+) b=(\d+) is (\d+), the model's is (\d+)", message)
    assert found, message
    pairs = every_pair()
    routed_products = read_log(tmp_path / "run" / PRODUCT_LOG, pairs)
    model = products("em4", pairs)
    first = next(index for index, (got, expected) in enumerate(zip(routed_products, model)) if got != expected)
    say(f"first differing pair {pairs[first]}: routed {routed_products[first]}, model {model[first]}")
    assert tuple(map(int, found.groups())) == (*pairs[first], routed_products[first], model[first])


# Single-array blocks

def wrapper(tmp_path, module, product):
    """A single-array block around the routed library block that puts one of its products on p."""
    path = tmp_path / f"{module}.v"
    outputs = {"p_em1": "", "p_em4": ""}
    outputs[product] = "p"
    pins = ", ".join(f".{port}({net})" for port, net in outputs.items())
    path.write_text(f"module {module} (a, b, p);\n  input [7:0] a, b;\n  output [15:0] p;\n"
                    f"  wamul_lib_block block (.a(a), .b(b), {pins});\nendmodule\n")
    return path


def test_single_array_block_matches_model(tmp_path, say):
    netlist = wrapper(tmp_path, "wamul_array_em4", "p_em4")
    result = prove("em4", netlist, tmp_path / "run", [MODELS, routed()], "wamul_array_em4")
    say(f"wamul_array_em4 around {routed().name}: {len(result.products)} products equal the model's")
    assert (result.variant, result.module) == ("em4", "wamul_array_em4")
    assert list(result.products) == products("em4", every_pair())
    print_metrics(result)


def test_single_array_block_of_the_other_variant_fails(tmp_path, say):
    netlist = wrapper(tmp_path, "kit_array_em4", "p_em1")
    with pytest.raises(ProofError, match=r"kit_array_em4: the routed product of a=\d+ b=\d+ is") as caught:
        prove("em4", netlist, tmp_path / "run", [MODELS, routed()], "kit_array_em4")
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("module", ["kit_array_em1", "wamul_array", "nokit_array_em4"])
def test_module_of_another_block_is_refused(module, tmp_path, say):
    with pytest.raises(ProofError, match=f"{module} is no block of em4") as caught:
        prove("em4", tmp_path / "6_final.v", tmp_path / "run", module=module)
    say(f"refused: {caught.value}")
    assert not (tmp_path / "run").exists()


def test_single_array_testbench_drives_p(say):
    text = proof_module.testbench("em4", 4, "kit_array_em4")
    say(text.splitlines()[7])
    assert "kit_array_em4 block (.a(a), .b(b), .p(p));" in text
    assert '$fdisplay(log, "%h %h %h", a, b, p);' in text
    assert "p_em4" not in text and "p_em4(p_em4)" in proof_module.testbench("em4", 4)


# Product log

def test_good_log_reads_back(tmp_path, say):
    path = tmp_path / "products.log"
    path.write_text(log_text(good_lines()))
    found = read_log(path, PAIRS)
    say(f"read {found} from {len(PAIRS)} lines and the closing line")
    assert found == products("em4", PAIRS)


def test_missing_log_fails(tmp_path, say):
    with pytest.raises(ProofError, match="products.log: no product log") as caught:
        read_log(tmp_path / "products.log", PAIRS)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("lines, message", [
    (good_lines()[:-1], r"products.log:4: truncated log, 4 of 4 pairs and no closing line"),
    (good_lines()[:-2], r"products.log:3: truncated log, 3 of 4 pairs"),
    ([], r"products.log:0: truncated log, 0 of 4 pairs"),
    (good_lines()[:-2] + ["pairs 4"], r"products.log:4: closing line 'pairs 4' after 3 of 4 pairs"),
    (good_lines()[:-1] + ["pairs 3"], r"products.log:5: closing line 'pairs 3' after 4 of 4 pairs"),
    (good_lines()[:-1] + ["00 04 0000", "pairs 4"], r"products.log:5: line '00 04 0000' after the last of 4"),
    (good_lines() + ["pairs 4"], r"products.log:6: line after the closing line"),
], ids=["no closing line", "one pair short", "empty", "early closing line", "wrong count", "one pair over",
        "line after closing"])
def test_truncated_or_overlong_log_fails(lines, message, tmp_path, say):
    path = tmp_path / "products.log"
    path.write_text(log_text(lines))
    with pytest.raises(ProofError, match=message) as caught:
        read_log(path, PAIRS)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("line, message", [
    ("00 02 00", r"products.log:3: garbled line '00 02 00'"),
    ("00 02 0000 extra", r"products.log:3: garbled line"),
    ("00 03 0000", r"products.log:3: pair a=0 b=3 out of order, a=0 b=2 expected"),
    ("01 02 0000", r"products.log:3: pair a=1 b=2 out of order"),
    ("00 02 00x0", r"products.log:3: the product of a=0 b=2 is 00x0, with X or Z bits"),
    ("00 02 000Z", r"products.log:3: the product of a=0 b=2 is 000Z"),
], ids=["short product", "trailing text", "b out of order", "a out of order", "x bit", "z bit"])
def test_bad_log_line_fails(line, message, tmp_path, say):
    lines = good_lines()
    lines[2] = line
    path = tmp_path / "products.log"
    path.write_text(log_text(lines))
    with pytest.raises(ProofError, match=message) as caught:
        read_log(path, PAIRS)
    say(f"refused: {caught.value}")


# Refusals before any run

@pytest.mark.parametrize("variant, message", [
    ("ee", "ee is not in the library block, which holds em1, em4"),
    ("em9", "unknown variant 'em9'"),
])
def test_variant_outside_the_block_is_refused(variant, message, tmp_path, say):
    with pytest.raises(ProofError, match=message) as caught:
        prove(variant, tmp_path / "6_final.v", tmp_path / "run")
    say(f"refused: {caught.value}")
    assert not (tmp_path / "run").exists()


def test_missing_netlist_is_refused(tmp_path, say):
    with pytest.raises(ProofError, match="6_final.v: no such Verilog file") as caught:
        prove("em4", tmp_path / "6_final.v", tmp_path / "run")
    say(f"refused: {caught.value}")


def test_missing_simulator_is_refused(tmp_path, monkeypatch, say):
    netlist = tmp_path / "6_final.v"
    netlist.write_text("module wamul_lib_block; endmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ProofError, match="iverilog is not on the PATH") as caught:
        prove("em4", netlist, tmp_path / "run", models=[ROOT / "verilog" / "wamul.v"])
    say(f"refused: {caught.value}")


def test_foreign_run_folder_is_refused(tmp_path, say):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / PRODUCT_LOG).write_text("stale\n")
    (folder / "notes.txt").write_text("kept\n")
    with pytest.raises(ProofError, match="holds notes.txt") as caught:
        proof_module.clear(folder)
    say(f"refused: {caught.value}")
    assert (folder / "notes.txt").exists()

    # empty the folder of an earlier run
    (folder / "notes.txt").unlink()
    proof_module.clear(folder)
    assert not any(folder.iterdir())


# Metrics beside the model's

def test_metrics_equal_to_the_model_print(capsys, say):
    pairs = every_pair()
    routed_products = products("em1", pairs)
    print_metrics(Proof("em1", tuple(routed_products), measure(pairs, routed_products)))
    lines = capsys.readouterr().out.splitlines()
    say(" | ".join(lines))
    assert lines[0].split() == ["metric", "routed", "model"]
    assert [line.split()[0] for line in lines[1:]] == ["ER", "MED", "NMED", "MRED"]
    assert all(line.split()[1] == line.split()[2] for line in lines[1:])


@pytest.mark.parametrize("variant, other", [("em1", "em4"), ("em4", "em1")])
def test_metrics_unequal_to_the_model_fail(variant, other, say):
    pairs = every_pair()
    wrong = products(other, pairs)
    with pytest.raises(ProofError, match=rf"{variant}: the routed ER is") as caught:
        print_metrics(Proof(variant, tuple(wrong), measure(pairs, wrong)))
    say(f"refused: {caught.value}")
