import pytest

from pllbench.ngspice import FAST_SOLVER, with_fast_solver


def test_fast_solver_goes_after_the_title():
    text = with_fast_solver("oscillator points\n.include h\ntran 1p 2n\n.end\n")
    assert text.splitlines()[:2] == ["oscillator points", FAST_SOLVER]
    assert text.endswith(".end\n")


@pytest.mark.parametrize("deck", ["", "\n.include h\n", "pump noise\n.noise v(out) vin dec 5 1k 1g\n",
                                  "pump noise\n.control\nnoise v(out) vin dec 5 1k 1g\n.endc\n"])
def test_fast_solver_refuses_untitled_and_noise_decks(deck):
    with pytest.raises(SystemExit):
        with_fast_solver(deck)
