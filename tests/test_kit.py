import pytest

from lucprim import Kit, KitError


@pytest.mark.parametrize("key, expected", [
    ("Metal1.drawing", (8, 0)),
    ("EmWind.drawing", (33, 0)),
    ("Metal4.text", (50, 25)),
])
def test_layers(kit, key, expected):
    assert kit.layers[key] == expected
    assert kit.layer(*key.split(".")) == expected


def test_rule(kit):
    assert kit.rule("M1_b") == 0.18


def test_unknown_layer(kit):
    with pytest.raises(KitError, match="Metal9.drawing"):
        kit.layer("Metal9")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT") as error:
        Kit()
    assert "\n" not in str(error.value)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit nokit"):
        Kit("nokit")


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found under PDK_ROOT"):
        Kit()
