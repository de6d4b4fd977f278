# Conversion agreement across simulator tolerances
import re
import sys

P1_LIMIT_PCT = 0.2
CODE_ERR_LIMIT = 0.1
FIGURES = ("p1_ns", "code_err_pct")
RESULT = re.compile(r"^conversion \S+ width=\S+: (.*)$")


class ToleranceError(Exception):
    pass


def read_result(path):
    """p1_ns and code_err_pct from the result line of a `signoff sim ... conversion` log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ToleranceError(f"cannot read {path}: {error}") from None
    for line in lines:
        match = RESULT.match(line.strip())
        if not match:
            continue
        values = {}
        for item in match[1].split(","):
            name, _, text = item.strip().partition("=")
            values[name] = text
        try:
            return {name: float(values[name]) for name in FIGURES}
        except KeyError as missing:
            raise ToleranceError(f"{path}: the result line has no {missing.args[0]}") from None
        except ValueError:
            raise ToleranceError(f"{path}: a figure of the result line is not a number") from None
    raise ToleranceError(f"{path} holds no conversion result line")


def spread(results):
    """P1 spread in percent of its mean, and code error spread in percent of full scale."""
    if len(results) < 2:
        raise ToleranceError(f"{len(results)} results, at least 2 are needed")
    periods = [result["p1_ns"] for result in results]
    errors = [result["code_err_pct"] for result in results]
    mean_period = sum(periods) / len(periods)
    return 100 * (max(periods) - min(periods)) / mean_period, max(errors) - min(errors)


def main(argv):
    try:
        results = []
        for path in argv[1:]:
            result = read_result(path)
            print(f"tolerance: {path}: P1 {result['p1_ns']:.4f} ns, code error {result['code_err_pct']:.4f} % FS")
            results.append(result)
        period_spread, error_spread = spread(results)
    except ToleranceError as error:
        print(f"tolerance: {error}", file=sys.stderr)
        return 1
    held = period_spread <= P1_LIMIT_PCT and error_spread <= CODE_ERR_LIMIT
    print(f"tolerance: P1 spread {period_spread:.3f} % (at most {P1_LIMIT_PCT}), "
          f"code error spread {error_spread:.3f} % FS (at most {CODE_ERR_LIMIT}): {'held' if held else 'not held'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
