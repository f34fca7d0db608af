# Tool runs

import pytest

from wamul.block.tools import run_tool


class ToolError(ValueError):
    pass


def test_run_past_its_polls_is_stopped(say, tmp_path):
    with pytest.raises(ToolError, match="still ran after 1 polls") as caught:
        run_tool(["sleep", "30"], tmp_path, "sleep.out", 1, ToolError)
    say(f"sleep 30 with one poll: {caught.value}")


def test_failed_run_names_its_first_error(say, tmp_path):
    script = "echo starting; echo 'Error: no such net'; echo 'error: second'; exit 3"
    with pytest.raises(ToolError, match="sh exited with 3: Error: no such net") as caught:
        run_tool(["sh", "-c", script], tmp_path, "sh.out", 10, ToolError)
    say(f"failing script: {caught.value}")


def test_missing_tool_fails(say, tmp_path):
    with pytest.raises(ToolError, match="wamul_missing_tool is not on the PATH") as caught:
        run_tool(["wamul_missing_tool"], tmp_path, "none.out", 10, ToolError)
    say(f"missing tool: {caught.value}")


def test_clean_run_keeps_its_output(say, tmp_path):
    run_tool(["sh", "-c", "echo done"], tmp_path, "sh.out", 10, ToolError)
    say(f"sh.out holds {(tmp_path / 'sh.out').read_text().strip()!r}")
    assert (tmp_path / "sh.out").read_text() == "done\n"
