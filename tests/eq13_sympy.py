"""Eq. (13) of the WMF analysis on the Table 2 parameters, evaluated by sympy."""
import sys

import sympy


def main(path):
    values = {}
    with open(path) as table:
        for line in table:
            fields = line.split()
            if len(fields) != 2:
                raise SystemExit(f"unreadable line in {path}: {line!r}")
            values[fields[0]] = sympy.Rational(fields[1])
    n_s, v_th, r, m, m_prime = sympy.symbols("n_s v_th r m m_prime", positive=True)
    i_out = n_s * v_th / r * sympy.log(m / m_prime)
    value = i_out.subs({n_s: values["n_s"], v_th: values["v_th"], r: values["R"],
                        m: values["m"], m_prime: values["m_prime"]})
    print(sympy.N(value, 30))


if __name__ == "__main__":
    main(sys.argv[1])
