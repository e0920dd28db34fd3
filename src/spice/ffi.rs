// libngspice bindings (sharedspice.h, ngspice 45)
#![allow(non_camel_case_types)]

use std::os::raw::{c_char, c_int, c_short, c_void};

// data structures
#[repr(C)]
#[derive(Debug, Clone, Copy)]
pub struct ngcomplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

#[repr(C)]
#[derive(Debug)]
pub struct vector_info {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut ngcomplex,
    pub v_length: c_int,
}

#[repr(C)]
#[derive(Debug)]
pub struct vecvalues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
#[derive(Debug)]
pub struct vecvaluesall {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut vecvalues,
}

#[repr(C)]
#[derive(Debug)]
pub struct vecinfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: bool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

#[repr(C)]
#[derive(Debug)]
pub struct vecinfoall {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub r#type: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut vecinfo,
}

// callback types
pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
pub type SendData = unsafe extern "C" fn(*mut vecvaluesall, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(*mut vecinfoall, c_int, *mut c_void) -> c_int;
pub type BGThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;
pub type GetVSRCData =
    unsafe extern "C" fn(*mut f64, f64, *mut c_char, c_int, *mut c_void) -> c_int;
pub type GetISRCData =
    unsafe extern "C" fn(*mut f64, f64, *mut c_char, c_int, *mut c_void) -> c_int;
pub type GetSyncData =
    unsafe extern "C" fn(f64, *mut f64, f64, c_int, c_int, c_int, *mut c_void) -> c_int;

// entry points
extern "C" {
    pub fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BGThreadRunning>,
        user_data: *mut c_void,
    ) -> c_int;

    pub fn ngSpice_Init_Sync(
        vsrcdat: Option<GetVSRCData>,
        isrcdat: Option<GetISRCData>,
        syncdat: Option<GetSyncData>,
        ident: *mut c_int,
        user_data: *mut c_void,
    ) -> c_int;

    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(vecname: *mut c_char) -> *mut vector_info;
    pub fn ngSpice_Circ(circarray: *mut *mut c_char) -> c_int;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllPlots() -> *mut *mut c_char;
    pub fn ngSpice_AllVecs(plotname: *mut c_char) -> *mut *mut c_char;
    pub fn ngSpice_running() -> bool;
    pub fn ngSpice_SetBkpt(time: f64) -> bool;
    pub fn ngSpice_Reset() -> c_int;
    pub fn ngSpice_LockRealloc() -> c_int;
    pub fn ngSpice_UnlockRealloc() -> c_int;
    // Both segfault in ngspice 45 when called before ngSpice_Init, the order the header asks for, so the
    // session leaves them unused.
    pub fn ngSpice_nospinit() -> c_int;
    pub fn ngSpice_nospiceinit() -> c_int;
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::mem::{offset_of, size_of};

    // C compiler LP64 offsets
    #[test]
    fn layouts_match_the_header() {
        assert_eq!(size_of::<ngcomplex>(), 16);

        assert_eq!(offset_of!(vector_info, v_type), 8);
        assert_eq!(offset_of!(vector_info, v_flags), 12);
        assert_eq!(offset_of!(vector_info, v_realdata), 16);
        assert_eq!(offset_of!(vector_info, v_compdata), 24);
        assert_eq!(offset_of!(vector_info, v_length), 32);
        assert_eq!(size_of::<vector_info>(), 40);

        assert_eq!(offset_of!(vecvalues, creal), 8);
        assert_eq!(offset_of!(vecvalues, cimag), 16);
        assert_eq!(offset_of!(vecvalues, is_scale), 24);
        assert_eq!(offset_of!(vecvalues, is_complex), 25);
        assert_eq!(size_of::<vecvalues>(), 32);

        assert_eq!(offset_of!(vecvaluesall, vecsa), 8);
        assert_eq!(size_of::<vecvaluesall>(), 16);

        assert_eq!(offset_of!(vecinfo, vecname), 8);
        assert_eq!(offset_of!(vecinfo, is_real), 16);
        assert_eq!(offset_of!(vecinfo, pdvec), 24);
        assert_eq!(offset_of!(vecinfo, pdvecscale), 32);
        assert_eq!(size_of::<vecinfo>(), 40);

        assert_eq!(offset_of!(vecinfoall, r#type), 24);
        assert_eq!(offset_of!(vecinfoall, veccount), 32);
        assert_eq!(offset_of!(vecinfoall, vecs), 40);
        assert_eq!(size_of::<vecinfoall>(), 48);
    }
}
