import numpy as
from scipy import
