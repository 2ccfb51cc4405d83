from dataclasses import dataclass
from itertools import combinations

import numpy as np

from .design import NAMES


def term_names(names=NAMES):
    linear = list(names)
    square = [f"{name}^2" for name in names]
    cross = [f"{first}*{second}" for first, second in combinations(names, 2)]
    return ["1", *linear, *square, *cross]


def terms(coded):
    # 1, x_i, x_i^2, x_i x_j for i < j
    coded = np.atleast_2d(np.asarray(coded, dtype=float))
    count = coded.shape[1]
    columns = [np.ones(len(coded))]
    columns += [coded[:, i] for i in range(count)]
    columns += [coded[:, i] ** 2 for i in range(count)]
    columns += [coded[:, i] * coded[:, j] for i, j in combinations(range(count), 2)]
    return np.column_stack(columns)


@dataclass
class Fit:
    coefficients: np.ndarray
    fitted: np.ndarray
    residuals: np.ndarray
    leverage: np.ndarray

    @property
    def left_out(self):
        # Leave-one-out residuals, each run against the fit of all the others,
        # from the hat matrix: e / (1 - h). A run that alone fixes a
        # coefficient has h = 1 and no such residual.
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(self.leverage < 1 - 1e-9, self.residuals / (1 - self.leverage), np.inf)

    @property
    def left_out_rms(self):
        return float(np.sqrt(np.mean(self.left_out ** 2)))

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.residuals ** 2)))

    @property
    def worst(self):
        # largest magnitude, sign kept
        return float(self.residuals[np.argmax(np.abs(self.residuals))])

    def __call__(self, coded):
        return predict(self.coefficients, coded)


def fit(coded, values):
    coded = np.atleast_2d(np.asarray(coded, dtype=float))
    values = np.asarray(values, dtype=float)
    if len(coded) != len(values):
        raise ValueError(f"{len(coded)} design points but {len(values)} values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value to fit is not a finite number")
    matrix = terms(coded)
    if len(values) < matrix.shape[1]:
        raise ValueError(f"{len(values)} runs cannot fit {matrix.shape[1]} coefficients")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"design points fix only {rank} of {matrix.shape[1]} coefficients")
    fitted = matrix @ coefficients
    leverage = np.einsum("ij,ji->i", matrix, np.linalg.pinv(matrix))
    return Fit(coefficients, fitted, values - fitted, leverage)


def predict(coefficients, coded):
    values = terms(coded) @ np.asarray(coefficients, dtype=float)
    return float(values[0]) if np.ndim(coded) == 1 else values
