from .document import build
from .inputs import DatasheetError
