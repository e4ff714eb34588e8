from pathlib import Path

import pytest

from reechogain.decks import defined_subckts, resolve, run_ngspice


def test_resolve_inlines_includes_and_drops_held_blocks(tmp_path: Path):
    (tmp_path / "inner.inc").write_text(".subckt held a b\nR1 a b 1\n.ends held\n.subckt kept a b\nR2 a b 2\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/inner.inc\nX1 1 0 kept\n")
    lines = resolve(Path("deck.sp"), tmp_path, defined_subckts(".SUBCKT Held x y\n"))
    assert lines == ["title", ".subckt kept a b", "R2 a b 2", ".ends", "X1 1 0 kept"]


def test_run_ngspice_returns_the_log(tmp_path: Path):
    log = run_ngspice("good", "good\nV1 1 0 1\nR1 1 0 1k\n.control\nop\necho \"v = $&v(1)\"\n.endc\n.end\n",
                      tmp_path)
    assert "v = 1" in log.read_text()


def test_run_ngspice_raises_on_an_error(tmp_path: Path):
    with pytest.raises(RuntimeError, match="ngspice run bad failed"):
        run_ngspice("bad", "bad\nV1 1 0 1\nR1 1 0 1k\n.control\nop\nlet x = nosuch[3]\n.endc\n.end\n", tmp_path)
