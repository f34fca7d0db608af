# Array model and error metrics

import re

import pytest

from wamul import cli
from wamul.model.array import ModelError, adders, every_pair, products, sample
from wamul.model.metrics import MetricsError, figure, measure, read_study
from wamul.model.tables import TABLE_FILE, TableError, check_errors, read_tables

# Exhaustive figures of the model at the printed precision
FIGURES = {"em1": {"ER": "0.961", "MED": "247.4", "NMED": "3.80e-3", "MRED": "8.77e-2"},
           "em4": {"ER": "0.961", "MED": "101.4", "NMED": "1.56e-3", "MRED": "3.37e-2"}}


def run(capsys, *argv):
    code = cli.main(["metrics", *argv])
    out, err = capsys.readouterr()
    return code, out, err


# Array

@pytest.mark.parametrize("variant, table", [("ee", None), ("em1", "ama1"), ("em4", "ama4")])
def test_adder_counts(say, variant, table):
    cells = adders(variant)
    full = [cell for cell in cells if not cell.half]
    half = [cell for cell in cells if cell.half]
    approximate = [cell for cell in cells if cell.table != "exact"]
    say(f"{variant}: 8 + {len(cells)} partial products, {len(full)} full adders, {len(half)} half adders, "
        f"{len(approximate)} approximate")
    assert 8 + len(cells) == 64
    assert (len(full), len(half)) == (48, 8)
    assert {(cell.row, cell.column) for cell in half} == {(row, 0) for row in range(1, 8)} | {(1, 7)}
    if table is None:
        assert not approximate
    else:
        assert len(approximate) == 21
        assert {cell.table for cell in approximate} == {table}
        assert approximate == [cell for cell in full if cell.weight <= 7]


def test_hand_traced_products(say):
    # 2 x 2 puts its one partial product at row 1, column 1 (weight 2) with B and CIN low. AMA1 row 100
    # gives SUM 0 and COUT 0, so the product is 0. AMA4 row 100 gives COUT 1, which row 1 column 2 turns
    # into SUM 1 (row 001). That sum reaches row 2 column 1 on B alone, and AMA4 row 010 drops it to 0.
    found = {variant: products(variant, [(2, 2), (0, 255), (255, 255)]) for variant in ("ee", "em1", "em4")}
    say(f"2 x 2, 0 x 255, 255 x 255: {found}")
    assert found["ee"] == [4, 0, 65025]
    assert found["em1"][0] == 0
    assert found["em4"][0] == 0


def test_exhaustive_ee_is_exact(say):
    pairs = every_pair()
    result = measure(pairs, products("ee", pairs))
    say(f"ee over {result.pairs} pairs: {result}")
    assert result.pairs == 65536
    assert result.nonzero == 65025
    assert (result.wrong, result.ER, result.MED, result.NMED, result.MRED) == (0, 0, 0, 0, 0)


@pytest.mark.parametrize("variant", FIGURES)
def test_exhaustive_figures(say, variant):
    pairs = every_pair()
    result = measure(pairs, products(variant, pairs))
    printed = {metric: figure(metric, getattr(result, metric)) for metric in FIGURES[variant]}
    say(f"{variant}: {printed}, {result.wrong} wrong, MRED over {result.nonzero} pairs")
    assert printed == FIGURES[variant]

    # the divisor of DR11: over all 65536 pairs MRED would read 8.71e-2 and 3.34e-2
    over_all = figure("MRED", result.MRED * result.nonzero / result.pairs)
    say(f"{variant}: MRED divided by all pairs would read {over_all}")
    assert over_all == {"em1": "8.71e-2", "em4": "3.34e-2"}[variant]


def test_operands_refused(say):
    for pairs, message in (([], "no operand pairs"), ([(256, 1)], "operand pair 0 is (256, 1)"),
                           ([(1, -1)], "operand pair 0 is (1, -1)"), ([(1, 2, 3)], "operand pair 0"),
                           ([(True, 1)], "operand pair 0")):
        with pytest.raises(ModelError, match=re.escape(message)) as caught:
            products("em1", pairs)
        say(f"{pairs}: {caught.value}")
    assert products("em1", [(255, 255)]) == [65025]


# Metrics worked out in the comments

def test_hand_computed_metrics(say):
    # exact products 0, 12 and 100 against 2, 12 and 97: distances 2, 0 and 3
    # ER = 2 / 3, MED = 5 / 3, NMED = (5 / 3) / 65025
    # MRED over the two non-zero products = (0 / 12 + 3 / 100) / 2 = 0.015, over all three it would be 0.01
    result = measure([(0, 9), (3, 4), (10, 10)], [2, 12, 97])
    say(f"three pairs, one with a zero operand: {result}")
    assert (result.pairs, result.wrong, result.nonzero) == (3, 2, 2)
    assert result.ER == pytest.approx(2 / 3)
    assert result.MED == pytest.approx(5 / 3)
    assert result.NMED == pytest.approx(5 / 3 / 65025)
    assert result.MRED == pytest.approx(0.015)
    assert result.MRED != pytest.approx(0.01)


def test_distance_both_orders(say):
    # 2 x 5 read as 12 and 3 x 4 read as 10 are both 2 away; RED divides by the exact 10 and 12
    high = measure([(2, 5)], [12])
    low = measure([(3, 4)], [10])
    say(f"10 read as 12: {high}; 12 read as 10: {low}")
    assert high.MED == low.MED == 2
    assert high.MRED == pytest.approx(0.2)
    assert low.MRED == pytest.approx(2 / 12)


@pytest.mark.parametrize("pairs, approximate, message", [
    ([(3, 4)], [12, 12], "2 products for 1 operand pairs"),
    ([(3, 4), (1, 1)], [12], "1 products for 2 operand pairs"),
    ([(3, 4)], [65536], "product 0 is 65536, not an integer from 0 to 65535"),
    ([(3, 4)], [-1], "product 0 is -1"),
    ([(3, 4)], [12.0], "product 0 is 12.0"),
    ([(3, 4)], [None], "product 0 is None"),
    ([(0, 4), (7, 0)], [0, 0], "every exact product is zero"),
], ids=["more products", "fewer products", "past 16 bits", "negative", "float", "missing", "all zero"])
def test_metrics_input_refused(say, pairs, approximate, message):
    with pytest.raises(MetricsError, match=message) as caught:
        measure(pairs, approximate)
    say(f"{pairs} with {approximate}: {caught.value}")


def test_metrics_limits_accepted(say):
    result = measure([(255, 255), (0, 1), (1, 1)], [65535, 0, 1])
    say(f"65535 for 65025: {result}")
    assert result.MED == pytest.approx(510 / 3)


# Study figures

def test_study_rows(say):
    study = read_study()
    say(f"Table 3: {study}")
    assert study["em1"] == {"ER": 0.970, "MED": 255.0, "NMED": 3.93e-3, "MRED": 8.55e-2}
    assert study["em4"] == {"ER": 0.970, "MED": 111.0, "NMED": 1.71e-3, "MRED": 3.64e-2}
    assert set(study["ee"].values()) == {0.0}


@pytest.mark.parametrize("text, message", [
    (None, "no such file of study figures"),
    ("[em1\n", "cannot read the study figures"),
    ('[ee]\ntype = "EE"\nMRED = 0.0\nMED = 0.0\nER = 0.0\nNMED = 0.0\n', "no row for em1"),
], ids=["missing", "unparsable", "row missing"])
def test_study_file_refused(say, tmp_path, text, message):
    path = tmp_path / "study.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MetricsError, match=message) as caught:
        read_study(path)
    say(f"study file: {caught.value}")


# wamul metrics

def test_command_exhaustive(say, capsys):
    code, out, err = run(capsys, "EM1", "--exhaustive")
    say(out.rstrip())
    assert code == 0, err
    assert "EM1 over all 65536 operand pairs (exhaustive)" in out
    assert "ER      0.961     0.970" in out
    assert "MRED    8.77e-2   8.55e-2" in out
    assert "sampled" not in out
    assert "not a target" in out


def test_command_sample_repeats(say, capsys):
    first = run(capsys, "em4", "--samples", "512", "--seed", "7")
    second = run(capsys, "em4", "--samples", "512", "--seed", "7")
    other = run(capsys, "em4", "--samples", "512", "--seed", "8")
    say(first[1].rstrip())
    assert first[0] == 0 and first == second
    assert "512 operand pairs sampled at random with seed 7" in first[1]
    assert other[1] != first[1]
    assert sample(512, 7) == sample(512, 7)

    # the default draw names its seed
    code, out, err = run(capsys, "em4")
    assert code == 0, err
    assert "4096 operand pairs sampled at random with seed 1" in out


def test_command_no_samples_refused(say, capsys):
    code, out, err = run(capsys, "em1", "--samples", "0")
    say(err.rstrip())
    assert code == 1
    assert err.startswith("wamul metrics: error: a sample needs at least one pair, not 0")


def test_command_unknown_variant(say, capsys):
    with pytest.raises(SystemExit) as caught:
        run(capsys, "em2", "--exhaustive")
    err = capsys.readouterr().err
    say(err.strip().splitlines()[-1])
    assert caught.value.code == 2
    assert "invalid choice: 'em2' (choose from 'ee', 'em1', 'em4')" in err


@pytest.mark.parametrize("case", ["missing", "garbled", "row missing", "row flipped"])
def test_command_bad_tables(say, capsys, tmp_path, case):
    path = tmp_path / "truth_tables.toml"
    text = TABLE_FILE.read_text()
    if case == "garbled":
        path.write_text(text.replace("[0, 1, 1, 0, 1],", "[0, 1, 1, 0, x],", 1))
    elif case == "row missing":
        path.write_text(text.replace("    [1, 1, 0, 0, 1],\n", "", 1))
    elif case == "row flipped":
        ama1 = text.index("[ama1]")
        path.write_text(text[:ama1] + text[ama1:].replace("[1, 0, 0, 0, 0],", "[1, 0, 0, 0, 1],", 1))

    # the reader or the count check and the command give the same message
    with pytest.raises(TableError) as caught:
        check_errors(read_tables(path), path)
    code, out, err = run(capsys, "em1", "--exhaustive", "--tables", str(path))
    say(f"{case}: {err.strip()}")
    assert code == 1
    assert err.strip() == f"wamul metrics: error: {caught.value}"
    assert str(path) in err
    assert {"missing": "no such truth-table file", "garbled": "not valid TOML",
            "row missing": "table exact has no row 110", "row flipped": "table ama1 has cout_errors = 2"}[case] in err
