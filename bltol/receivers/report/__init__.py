from .common import CELLS, GENERATOR, ReportError
from .page import main
