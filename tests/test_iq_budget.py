import pytest

from measure import iq_budget
from measure.wave import WaveformError


def write_samples(folder, rows):
    for number, row in enumerate(rows, start=1):
        sample = folder / f"ss_sample_{number}"
        sample.mkdir()
        (sample / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in row.items()))


def test_slope_and_correlation():
    fit, correlation = iq_budget.slope([0, 1, 2, 3], [1, 3, 5, 7])
    assert fit == pytest.approx(2.0)
    assert correlation == pytest.approx(1.0)
    fit, correlation = iq_budget.slope([0, 1, 2, 3], [7, 5, 3, 1])
    assert fit == pytest.approx(-2.0)
    assert correlation == pytest.approx(-1.0)


def test_table_takes_samples_in_number_order_and_splits_the_error(tmp_path):
    # gain error exactly twice the width error, phase error unrelated to the centre
    widths = [0.5, -0.5, 1.0, -1.0, 0.0, 0.25, -0.25, 0.75, -0.75, 0.1, -0.1]
    rows = [{"gain_err_pct": 2 * w, "phase_err_deg": (-1) ** k * 0.5, "lo_width_err_pct": w,
             "lo_centre_err_deg": 0.1 * k, "irr_db": 40 + k} for k, w in enumerate(widths)]
    write_samples(tmp_path, rows)
    text = iq_budget.table(str(tmp_path))
    assert "From 11 samples" in text and "worst image rejection 40.0 dB" in text
    assert "slope 2.00, correlation 1.00" in text
    # nothing of the gain error is left beside the widths
    lines = text.splitlines()
    left = lines.index("   * - switches and TIAs (what the pulses leave)")
    assert lines[left + 1].strip() == "- 0.00"


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [{"gain_err_pct": 1.0, "phase_err_deg": 0.5, "lo_width_err_pct": 0.2,
                              "irr_db": 40.0}] * 3)
    with pytest.raises(WaveformError):
        iq_budget.table(str(tmp_path))


def test_only_the_slow_corner_counts(tmp_path):
    rows = [{"gain_err_pct": 0.1 * k, "phase_err_deg": 0.2 * (-1) ** k, "lo_width_err_pct": 0.05 * k * k,
             "lo_centre_err_deg": 0.01 * k, "irr_db": 45.0 + k} for k in range(4)]
    write_samples(tmp_path, rows)
    other = tmp_path / "tt_sample_9"
    other.mkdir()
    (other / "post.log").write_text("".join(f"{name} = 10\n" for name in rows[0]))
    text = iq_budget.table(str(tmp_path))
    assert "From 4 samples" in text and "worst image rejection 45.0 dB" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(WaveformError):
        iq_budget.table(str(tmp_path))


def test_tia_samples_are_read_from_the_deck_log(tmp_path):
    rx_folder = tmp_path / "rx"
    rx_folder.mkdir()
    rows = [{"gain_err_pct": 0.1 * k, "phase_err_deg": 0.2 * (-1) ** k, "lo_width_err_pct": 0.05 * k * k,
             "lo_centre_err_deg": 0.01 * k, "irr_db": 45.0} for k in range(4)]
    write_samples(rx_folder, rows)
    tia_folder = tmp_path / "tia"
    tia_folder.mkdir()
    for number, (pct, deg) in enumerate([(0.3, 0.1), (-0.3, -0.1), (0.3, 0.1), (-0.3, -0.1)], start=1):
        sample = tia_folder / f"ss_sample_{number}"
        sample.mkdir()
        (sample / "run.log").write_text(f"dtf2m_pct           =  {pct}\ndtf2m_deg = {deg}\n")
    text = iq_budget.table(str(rx_folder), str(tia_folder))
    lines = text.splitlines()
    tia = lines.index("   * - TIAs alone (tia bench)")
    # four values of +/-0.3: sample sigma 0.3 x sqrt(4/3)
    assert lines[tia + 1].strip() == "- 0.35"
    assert lines[tia + 2].strip() == "- 0.12"
